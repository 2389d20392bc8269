# Simulator options and run lengths

## Where the time goes

One hd_top board costs 7 to 15 s of analysis a simulated microsecond with the default time-step control
(the loaded deadtime deck alone at tt: 19 s for 2.6 us; the isolation deck at ss_hot with eight runs on
the machine: 437 s for two boards over 17 us), and 3 to 4 s with trtol=15 and bypass. Device evaluation
of about 500 BSIM4 instances a board sets the time, not the matrix. The extracted channel adds about a
quarter (the settle bench at tt: 512 s against 406 s on the schematic).

## Levers taken

Each was checked at tt against the deck it replaced, on the schematic, unless its row names other corners.

| Bench | Before | Now | Check |
| --- | --- | --- | --- |
| output | 2 boards, 50 carriers from guessed starts, trtol=15 | 24 carriers from the settled table, the last 20 measured, default trtol | pos_v 1.4553 against 1.4631 V, neg_v 1.3627 against 1.3648 V, eff_pct 92.13 against 92.09%; trtol=15 alone had moved pos_v by 4 mV before, and the settle runs put 6 mV between the two settings |
| idle | 30 us from a guessed start | 18 carriers from the settled table | 7.28 against 6.46 mW, the old figure low by the hold capacitor's energy (doc/notes/idle_stored_energy.md) |
| isolation | 3 boards over 12.4 us, paired | 3 one-board runs over 42 us from settled idle, one after the other, each idle channel against the board without the step (doc/notes/isolation_window.md) | 0.119 ns; two boards over 17 us against the carriers before the step had given 0.088 ns |
| deadtime | 1 idle board, 10 carriers | 1 loaded board (59 and 5 ticks), 4 carriers from the settled table | new figure: 1.01 ns loaded against 1.13 ns idle, as the loaded edges are meant to show |
| startup | 90 us, disable at 80.5 us | 86 us, disable at 80.5 us | a 56 us run (settling test over 40 to 50 us) gave t90 31.85 against 31.8 us at tt but failed its settling test at ss_hot and ff_cold in CI (1.2% drift): the enable click still rings in the filters |
| sequence | 3 boards over 40 us, DVDD 20 us late | 3 boards over 15 us, DVDD 5 us late, logic in reset until 10.5 us | new figure (the logic now waits for DVDD) |
| tone | 6 kHz over 196.67 us from rest | 12 kHz over 130 carriers from the tone's steady state, one tone period measured | 28.88 against 24.50 mW; the filter and earpiece give 1.21 times the power at 12 kHz that they give at 6 kHz, which would make 29.6 mW |
| hold | default tolerances | bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13, default reltol and time-step control, checked at all four corners | margin_v 0.2445, 0.1523, 0.2500, 0.2640 V at tt, ss_cold, ss_hot, ff_cold against 0.2456, 0.1525, 0.2511, 0.2643 V; 3 s a run against 90 to 240 s. reltol=3e-3 alone saved nothing at ff_cold (184 s) |
| pump_rout and the model bench's pump deck | default tolerances, gear | reltol=3e-3 with the options of the hold deck, checked at ss_hot | rout_ohm 1.6523 against 1.6534 ohm, 48 against 92 s |

The settled table and its passes are in doc/notes/settled_start.md. The tone's filter start is the
network's own sinusoidal steady state at the tone's phase at time 0, worked out by hand from the board
parts and written into the deck.

## Levers refused

- A larger tmax (5 ns against 1 ns) on the old deadtime deck gave the same figures and 56 s against 59 s:
  the edges set the step, not tmax.
- A larger tmax (5 ns against 1 ns) on a one-board isolation run of 46 us at ss_hot gave the same
  figure (0.340 against 0.341 ns) and no saving (518 against 501 s, with other runs on the machine).
- The isolation bench once dropped its board without the step, since the settled boards agreed with
  it at tt. At ss_hot the settled idle board's right channel drifts 0.18 ns over 40 us on its own, so the
  board without the step is back (doc/notes/isolation_window.md).

## Numerical spread of the isolation figure

The soft idle edge is timed at the zero crossing of a slow slew, so the integration error shows in it.
On the extracted channel at tt, after the driver fix (doc/notes/driver_wiring.md):

| Settings | shift_ns | Analysis, s |
| --- | --- | --- |
| trapezoidal, default tolerances | 0.252 | 323 |
| trapezoidal, xmu=0.45 | 0.319 | 315 |
| method=gear | 0.286 | 473 |
| method=gear, reltol=1e-4 | 0.299 | 1157 |

Trapezoidal runs with reltol=1e-4 or 3e-5, with or without rshunt=1e12, all stopped with "timestep too
small" at the pump's PVDDP pin between 10 fs and 7.7 us. Figures read from those part records were
wrong until benches/measure.py refused a record that ends before its window. The isolation decks keep
trapezoidal steps with xmu=0.45, which ran every case at every corner we tried, and the figure carries
about 0.07 ns of spread.

The three-board bench of the specification's row, compared against the board without the step, moved
far less with its settings: at ss_hot, with the left channel idle, 0.333 to 0.351 ns over a largest step
of 0.5, 1 and 5 ns, gear integration and reltol 3e-4 (doc/notes/isolation_window.md).

## What broke earlier

- The minimum CFN margin is a spike, and trtol=15 moved it (-0.174 V against -0.361 V over the first
  40 us of the old startup run at tt). Every deck that reports a CFN margin or a peak current keeps the
  default time-step control, the output deck now among them.
- With bypass, the dead-time thresholds came out near 0 V and the gate edges moved by nearly 1 ns. The
  deadtime and isolation decks run without bypass. On the three-board isolation bench at ss_hot,
  bypass=1 gave 0.393 against 0.366 ns and 1046 against 1261 s of CPU for the three boards (`signoff sim`,
  25 December), so it stays off.
- With pure trapezoidal steps, mismatch sample 11 of the old deadtime deck rang numerically from the
  first step. The deadtime decks keep xmu=0.45.
