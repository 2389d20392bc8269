# hd_ls design notes

## Slow VNEG latch at ss_cold

The first cut of hd_ls took 3.79 ns (rise) and 3.54 ns (fall) at ss_cold in benches/ls.spice, against 3 ns. It had a plain cross-coupled NMOS latch at VNEG (0.42/1) under 4 um PMOS pull-ups, and a 0.5 um PMOS latch in the 0..PVDD stage.

The cause was the fight in the VNEG latch. The NMOS that holds a node low has its gate at PVDD, so it sees 2 PVDD of drive, while the PMOS pulling the node up sees only PVDD. The slow 0..PVDD latch made it worse, because the opposite pull-up stayed on until that latch had finished, so the holding NMOS stayed fully on. A wider latch NMOS (0.7/0.5) did not flip at all at ss_cold.

We fixed it in three steps:
- each latch NMOS now sits on a series NMOS gated by the same 0..PVDD signal as the pull-up on its side, so during the fight that device has PVDD of drive, and at VNEG = 0 it is off;
- the pull-ups went to 8 um;
- the 0..PVDD stage went to 3 um pull-downs and a 1.5 um PMOS latch.

benches/ls.spice at ss_cold then gave 1.27 ns rise and 1.02 ns fall. The latch still flips with 2 um latch and series devices, so the ratio has about a factor of 2 of margin at ss_cold.

## Rise and fall mismatch at VNEG = 0 (open)

With VNEG at ground the rise delay is longer than the fall delay, by 1.08 ns at tt and 1.76 ns at ss_cold (benches/ls.spice, vneg0 figures), against the 1 ns that the architecture gives the shifter. With VNEG = 0 the series NMOS and the latch NMOS only have PVDD of drive, so the falling node must wait until the opposite pull-up is off, which takes until the 0..PVDD latch has regenerated. With VNEG near -PVDD the two edges are within 0.4 ns at every corner.

The case only occurs while the pump rail comes up, and the driver's gate sensing does not depend on the shifter's timing. The deadtime_start bench shows it: both channels at 32 ticks in the first four carriers after enable from discharged rails, VNEG at -0.08 V by the end, gave a shortest dead time of 3.25 ns and a longest of 4.30 ns at tt on the schematic (`signoff sim`, 23 December). Neither output device conducted while the other did, and the own row dead_time_start holds that at every corner. The skew stays listed, with that reason, because the shifter misses its own budget there; the longest start-up dead time also lies above the 4 ns of the dead-time rows, which hold only in steady state.
