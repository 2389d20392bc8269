# Settled start of the short benches

## Design

The output filter rings at 34 kHz with a time constant near 65 us, so any bench that starts away from
its board's steady state carries that ring through the whole run. The short benches (output, idle,
deadtime, isolation and its mid-code steps, tone) therefore start from a table of settled states,
benches/settled.spice, one entry a board state and corner:

| State | Codes | Used by |
| --- | --- | --- |
| idle | both channels at 32 ticks | idle, isolation, isolation_48, isolation_16, tone (rails) |
| pos | both at 59 | output, board a |
| neg | both at 5 | output, board b |
| split | left at 59, right at 5 | deadtime |

Each entry holds the hold capacitor voltage, the load voltage of each channel and the voltage of each
chip output node, which the operating point turns into the inductor current across the pin and the DCR
(0.3 ohm). The flying capacitor starts across GNDP and the hold capacitor, as phase 2 holds it at the
carrier boundary. Every record of these benches starts at 1320 ns of the logic, the carrier boundary at
which the table was taken.

A deck picks its corner's entry in its control block: it forms 1000 vdd + temperature (1827 at tt,
1630 at ss_cold, 1735 at ss_hot, 1930 at ff_cold), sets settled_key with alterparam and resets the
circuit, which costs about a second. Any other corner (a crossing, say) gets the tt entry scaled by vdd.

`make settle` makes the table. It runs benches/settle.spice (one board a state, 30 carriers) at the
four corners side by side, and benches/settle.py writes the next table from what each run printed. The
deck takes the next DC state from the mean switch-node voltage of the last 10 carriers rather than from
the end values, which still hold the ring: the load sees 32/32.25 of it through the DCR, and the
inductor carries the load current, with the ripple phase at the boundary kept from the end of the run.
Each pass prints how far every state moved (`*_step_mv_*`).

## Passes of 23 December

| Pass | Options | Largest move of a load voltage | Largest move of VNEG |
| --- | --- | --- | --- |
| 1, from first guesses | trtol=15, bypass | 65 mV (split, right) | 58 mV (idle) |
| 2 | trtol=15, bypass | 3.3 mV (idle, right) | 2.3 mV |
| 3 | default trtol, bypass | 9.2 mV (pos at ss_hot) | 0.8 mV |

Each pass took 250 to 460 s of analysis a corner, four corners at once. The first guesses were those
of the earlier decks. Their idle VNEG of -(PVDD - 0.06 V) was 58 mV short of the settled -1.798 V at tt.

## What failed

- The second pass at ss_hot stopped at 1 ps with "timestep too small" at the flying capacitor's
  board node. The first table set the flying capacitor's plates to the end values of the run, which
  carry the phase current's drop across the pins and the ESR. The operating point cannot hold that
  current, so the two plates pulled amperes through the capacitor's 0.4 nH ESL in the first step. The
  plates now start across GNDP and the hold capacitor, as the earlier decks had them, and the pump's
  own fast settling takes up the difference.
- Passes 1 and 2 ran with trtol=15, the output deck's old setting. The output deck now keeps the
  default time-step control (the CFN margin at 5 ticks is a spike), and at tt its 59-tick outputs
  settled about 6 mV lower than the table, so the output run drifted 3.2 mV between the halves of its
  window. The settle deck now runs with the output deck's options, and with the third table the drift
  is 1.5 mV and the figures moved by 0.4 mV or less.

The output deck fails its run when the halves of its window differ by more than 5 mV, which is what a
table made for another circuit gives. After a change of the circuit, two passes of `make settle` follow.

## Passes of 24 December

After the gate-sense skew, the redraw and the raised detector trip, two passes of `make settle` were not
enough: the isolation_48 and isolation_16 runs at ss_hot stopped in benches/measure.py with "the idle
edge moves 44.3 ps a carrier before the step: the board is not settled" (limit 20 ps). A third pass moved
the idle loads by at most 1.2 mV, and with its table the spec isolation run and isolation_48 at ss_hot
measured (0.340 and 0.436 ns). After a change of the circuit, three passes now follow.
