# Dead time doubled on the extracted channel

## What failed

With the drawn channel in place of the schematic, the loaded dead time at tt went from 1.01 to 2.01 ns
(min_ns) and the isolation steps to 48 and 16 ticks went from 0.18 and 0.72 ns to 0.55 and 1.35 ns
(`signoff sim` of deadtime, isolation_48 and isolation_16 at tt, 23 December). The step to 48 ticks
had held on the schematic and missed on the extraction.

## Cause

We timed each node of the left channel's rising edge from the PWM input, at its mid-rail crossing, on
the schematic and on the extraction (a copy of the deadtime run folder with the nodes written out):

| Node | Schematic, ns | Extracted, ns |
| --- | --- | --- |
| drv_in (shifter out) | 0.87 | 1.73 |
| nreq | 1.07 | 2.10 |
| n1 | 1.24 | 2.44 |
| ng | 2.11 | 3.47 |
| ngsense | 2.64 | 4.65 |
| preq | 2.71 | 4.72 |
| p1 | 2.86 | 5.05 |
| pg | 4.24 | 6.67 |

The dead time is the path from ng to pg, and it grew by 1.0 ns, most of it in the steps that small
devices drive. In the layout every logic net runs out to a channel of met2 tracks and often to a met3
lane, which puts 15 to 22 fF on nets such as ngsense, pgsense, preq, nreq, p1 and n1. The schematic had
no wiring there, and the weak sides of the sense inverters (0.42 um) and the first driver stages were
sized for their gate loads alone. The slower sense stretched the soft part of each idle edge, and the
idle edge's sensitivity to its own inductor current grew with it (doc/notes/isolation_ss_hot.md).

## Fix

Both sense inverters went to three times their width at the same ratios (12/0.5 against 1.26/1 for the
PMOS gate, 6/0.5 against 1.26/0.5 for the NMOS gate), the NAND to 4 um P and 6 um N, the NOR's NMOS to
2 um, and the first stages of both chains to twice their width. The layout takes the sizes from its table
and passed drc and lvs again. On the extraction the loaded dead time then read 1.33 to 1.52 ns at tt,
1.10 to 1.20 ns at ff_cold and 1.77 to 2.06 ns at ss_hot, and isolation_48 at tt 0.340 ns.

The step to 16 ticks still missed (0.738 ns at tt). That case is set by VNEG's movement, not by the
dead time: the schematic, with a dead time near 1 ns, read 0.72 ns there too.
