# Pin ringing set the whole-circuit step count

## What failed

The first idle run of hd_top needed 16,400 time points for 3 us at tt, about 3,500 a carrier, and 31 s of CPU
for each simulated microsecond. The tone run (197 us) would have taken well over an hour.

## Cause

The on-chip decoupling (1 nF and 2 nF kit MIM banks) against the 0.5 nH double bonds resonates near 160 to
225 MHz with a Q near 28, because only the 25 mohm pin resistance damps it. Every channel and pump edge
restarted a ring that lasted longer than the 81 ns between edges, so the simulator never left small steps.
A larger maximum step (5 ns) did not help.

## Fix

Each MIM bank in hd_top is fed through a metal3 resistor of about half its characteristic impedance with the
pin (0.3 ohm for 1 nF, 0.25 ohm for 2 nF, 1 ohm for the 200 pF on DVDD), which brings the Q near 2. The same
3 us took 3,595 points. The resistor costs at most 0.1 V of extra dip for the pump's 0.35 A gate-charge spike.
Together with KLU and reltol = 3e-3 (1.75 times fewer points than 1e-3, power within 0.1%) the idle run at tt
took 1,500 points a microsecond.
