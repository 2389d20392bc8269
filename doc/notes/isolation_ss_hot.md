# Isolation missed at ss_hot: the idle channel was not settled

## What failed

To save CPU, the isolation step was moved from carrier 12 to carrier 7 and the run cut from 15.6 to
12.4 us, still 7.2 us after the step. In the CI run of 23 December the row then read 0.532 ns at ss_hot
against 0.5 ns (tt 0.131, ss_cold 0.241 and ff_cold 0.219 ns), and the shift was still growing when the
run ended.

## Cause

We reran that bench at ss_hot with the step at carrier 4 and 30 us of run, saving the rails, the gates
and both filter currents (`signoff sim` of a copy of the deck, 1344 s of analysis):

- The stepped channel's filter current peaks at 240 mA about 8.5 us after the step and swings to
  -56 mA near 24 us. The idle edge follows it: the idle right channel's rising edge was 0.58 ns early
  9.5 to 10.8 us after the step and 0.17 ns late 23 us after it.
- That edge is soft. At 32 ticks the inductor current at the rising edge flows into the switch node,
  which slews up on it through the dead time, so the edge time goes as 1/I. The rail movement (PVDD down
  16 mV through the board's 50 mohm source, VNEG 16 mV more negative through the pump) moves the idle
  output by about 12 mV and its inductor current by 2.2 mA through its own filter, at the resonance that
  the stepped channel excites.
- The bench started the idle channel far from its steady state: VNEG 58 mV short of its settled value
  and both filter inductors at zero current. Its own ring left the idle current at the rising edge near
  -8 mA in the worst window instead of the settled -13.8 mA. The 1/I dependence made the edge about three
  times as sensitive there as a settled channel is.

## Fix

- Every short bench now starts from the settled state of its board (doc/notes/settled_start.md). The
  isolation boards start at settled idle, and each idle channel is compared with its own edges in the two
  settled carriers before the step, which must repeat within 20 ps or the run fails. This took the base
  board out of the deck, because a settled idle channel has no settling of its own to cancel.
- The window runs 15 us past the step (step at 1.95 us, run to 17 us). It holds the stepped current's
  first peak (9.1 us at tt, 9.3 us at ss_hot in the runs below) and the idle current's peak about 2 us
  after it.

With the fix, on the schematic, the row read 0.123 ns at tt and 0.281 ns at ss_hot (`signoff sim`,
23 December). The later swing, about 24 us after the step, lies outside the window; in the 30 us
diagnostic run at ss_hot it was smaller than the first (0.26 ns against 0.58 ns).

## Left open

The steps to 16 ticks, which pull the stepped channel's current through VNEG for 48 of 64 ticks, move
VNEG by about 120 mV at tt. The idle channel's current at its rising edge then falls to near zero, the
soft slew stalls and the edge waits for the PMOS: 0.72 ns at tt on the schematic. This is listed in
signoff/pending with the extracted figures.

## After the gate-sense skew of 24 December

The gate senses of hd_drv went from a 10:1 to a 3:1 skew (doc/notes/device_voltages.md), which takes
about 0.2 ns out of every dead time and shortens the soft part of each idle edge. On the redrawn channel
the step to 48 ticks then read 0.192 ns at tt and 0.436 ns at ss_hot, and the specification's step to
59 ticks 0.340 ns at ss_hot (`signoff sim`, 24 December, settled table of the third pass), so the own
row isolation_48 is met where it had missed. The step to 16 ticks gave no figure at tt: ngspice stopped
at 7.4 us with "Timestep too small" at the PVDDP pin, and it stays listed.

## After the window was found short

The later swing turned out larger at the slow corners than the first, and the settled idle board
drifts by itself at ss_hot, so the specification's row now runs 40 us past the step against a board
without the step (doc/notes/isolation_window.md). The own rows isolation_48 and isolation_16 still use
the 17 us window described above.
