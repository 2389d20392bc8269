# Block benches at the crossings

The sign-off corners (tt, ss_cold, ss_hot, ff_cold) move process, temperature, passives and both supplies together. The specification also asks for each block's shortest bench at the crossings that its ranges allow, outside CI, before the corners count as closed. We ran the block benches of hd_ls, hd_drv with hd_stage, hd_nov, hd_pump and hd_pdet at ten crossings, and at tt, ss_hot and ff_cold beside them, and later the DVDD holds of hd_pump and hd_chan at those points and four more. No block stops working at any of them. Every row with a number in the Blocks table of the architecture is met. Two figures miss: the known rise and fall skew of hd_ls at VNEG = 0, and the channel's DVDD detector margin, under its 0.1 V budget at two points though positive everywhere.

## Crossings

vdd is PVDD and dvdd is DVDD. Passives are typical where no value is given.

| Crossing | Process | PVDD (V) | DVDD (V) | Temperature (C) | Res and cap |
| --- | --- | --- | --- | --- | --- |
| slow_cold | ss | 1.65 | 1.65 | -20 | high (the same point as ss_cold) |
| fast_hot_low | ff | 1.65 | 1.65 | 85 | low |
| pvdd_low | tt | 1.65 | 1.95 | 27 | |
| dvdd_low | tt | 1.95 | 1.65 | 27 | |
| ss_hot_pvdd_low | ss | 1.65 | 1.95 | 85 | high |
| ss_hot_dvdd_low | ss | 1.95 | 1.65 | 85 | high |
| ff_cold_pvdd_low | ff | 1.65 | 1.95 | -20 | low |
| ff_cold_dvdd_low | ff | 1.95 | 1.65 | -20 | low |
| ss_passive_low | ss | 1.80 | 1.80 | 27 | low |
| ff_passive_high | ff | 1.80 | 1.80 | 27 | high |
| ss_cold_dvdd_low | ss | 1.95 | 1.65 | -20 | high (hold benches only) |

The supplies were split at both ss_hot and ff_cold for every block, because the benches are short. The passive crossings were also run at 1.65 V, the worse supply for every block here (ss_passive_low_1v65 and ff_passive_high_1v65), for every block but the pump start-up, whose 600 s runs were left out.

## Runs

- `sh benches/crossings/run.sh` (the body of `make crossings`, without the logic build that no block bench uses) on 23 December, 07:27 to 08:51 UTC, for the ten crossings.
- `sh benches/crossings/run.sh tt ss_hot ff_cold` on 23 December, 08:53 to 09:31 UTC, for the sign-off corners. ss_cold was not run again, because slow_cold is the same point.
- `CROSSING_BENCHES=drv sh benches/crossings/run.sh` at the ten crossings and tt, ss_hot and ff_cold, then `CROSSING_BENCHES="ls drv nov pump pdet" sh benches/crossings/run.sh ss_passive_low_1v65 ff_passive_high_1v65`, on 23 December from 12:20 UTC, after the drawn channel's driver sizes (doc/notes/driver_wiring.md) and the drv bench's wire loads had settled. These replace every earlier drv figure.
- `CROSSING_BENCHES="hold hold_chan" sh benches/crossings/run.sh` at the twelve crossings, ss_cold_dvdd_low, tt, ss_hot and ff_cold, on 23 December, 15:55 to 16:28 UTC, after the pump's DVDD hold was redrawn (doc/notes/pump_hold_trip.md), 32 runs, all with figures. The pump, pump start-up and pump overlap figures above were taken before that change and were not run again: the change acts only while DVDD ramps, which those benches do not do, and adds 10 to 30 uA to the pump's PVDD current against their 66 mA load.

Each run is one `signoff sim benches/crossings/crossings.toml BENCH --corner CORNER --samples 0 -j 1`, two at once, on the schematic netlists, with the seed that signoff fixes (seed = 1) and no mismatch. 87 of the 88 runs before the hold benches gave their figures. The drv run at ff_passive_high had not finished after 30 minutes and gave none; the drv run at ss_hot took 1529 s against 77 to 146 s elsewhere. Both crawl at tiny time steps in that block bench (lumped supplies and a 4.25 pF switch-node load straight to ground); the cause was not found, and the whole channel at the sign-off corners runs in the CI benches. The benches were used as they are in benches/, with no copy, since none has a parameter that assumes the sign-off supplies. The configuration lives outside signoff/, because CI runs every configuration there, and signoff sim accepted it.

A "yes" or "no" on a figure that has a row in benches/crossings/crossings.toml is signoff's own verdict. The budgets that no row can hold (the skews, the gate kicks against the threshold, a positive gap and hysteresis, the start-up peak) are judged by benches/crossings/table.py, which also wrote the tables under Every figure from build/crossings/figures.csv. A blank Met column means the figure is recorded only.

## Findings

- hd_ls meets 3 ns everywhere (worst 1.27 ns at slow_cold). With VNEG = 0 the shifter still switches at every crossing, but its rise is later than its fall by more than 1 ns at 9 of the 13 points (worst 1.76 ns at slow_cold). This is the open item on the pending list (hd_ls_vneg_zero_skew) and not a new failure. hd_ls is being drawn elsewhere, so no fix is proposed here.
- hd_drv and hd_stage meet every edge, dead-time and R_on row wherever the bench finished. The closest are R_on 0.907 ohm (PMOS) at ss_hot_pvdd_low, ng_rise 1.85 ns at ss_hot, and dead_fall 0.728 ns at ff_cold. The gate kicks stay at least 0.23 V below threshold. At ff_passive_high the bench gave no figure (see Runs), which stays listed.
- hd_nov keeps a positive gap everywhere, but it runs from 6.4 ns (ff_cold_pvdd_low) to 19.1 ns (slow_cold) against 10 ns at tt, because the gap delay is a starved pull-up on a MIM capacitor. The pump meets 1.8 ohm with the widest gap, and the overlap run in our note on the pump with overlapping phases shows the interlock safe even with a 5 ns overlap, so the spread costs only conduction time.
- hd_pump meets 1.8 ohm at 66 mA everywhere (worst 1.653 ohm at ss_hot, 1.633 ohm at ss_hot_pvdd_low) and CFN stays within 0.3 V of VNEGP (worst -0.160 V). The start-up bench starts at every point with CFN no lower than -0.200 V and a PVDD peak of at most 418 mA (ff_cold_dvdd_low).
- hd_pump's DVDD hold (hold bench, every shifter preset against its input, DVDD ramped over 20 us with PVDD up) lets go 0.15 V (slow_cold) to 0.37 V (ss_hot_dvdd_low) of DVDD after the last shifter flips, at 1.20 to 1.47 V of DVDD, so at least 0.18 V below the lowest DVDD, and acts again 0.06 to 0.11 V lower as DVDD falls. It draws 10.5 to 29.7 uA from PVDD while DVDD is up.
- hd_chan's DVDD detector (hold_chan bench, the schematic channel preset the same way) lets go 0.080 V (slow_cold) to 0.232 V of DVDD after its shifters flip. It is positive at every point, but under the 0.1 V that the pump's hold is held to at slow_cold (0.080 V) and ss_passive_low_1v65 (0.099 V); listed in signoff/pending (hd_chan_detector_margin).
- hd_pdet trips between 0.90 V and 1.06 V, at least 0.59 V below the lowest PVDD, with 0.06 to 0.09 V of hysteresis and 0.67 to 1.8 uA from DVDD.

One thing in a file outside this work is noted here:
- benches/pump_start.spice runs 128 carriers at 1/16 size and 16 at 1/4, where hd_pwm and the architecture use 24 and 48 (up to carrier 48). Its t90 (54 to 88 us) and peaks therefore describe the bench's schedule, not the chip's. The whole-circuit start-up bench covers the real schedule at the sign-off corners.

## CPU

User time of one `signoff sim` call, ngspice included, with two runs at once and other work on the machine.

| Bench | Runs | CPU a run (s) |
| --- | --- | --- |
| pump_start | 13 | 599 to 670 |
| drv | 15 | 77 to 146, 1529 at ss_hot, and no end within 30 minutes at ff_passive_high |
| pump | 13 | 143 to 161 |
| nov | 13 | 38 to 41 |
| ls | 13 | 4.3 to 5.5 |
| pdet | 13 | 2.0 to 2.2 |
| hold | 16 | 72 to 242 |
| hold_chan | 16 | 1.7 to 13 |

## Every figure

Values are rounded to four figures. The vneg0 figures of hd_ls have VNEG at ground, and skew_ns is delay_rise_ns less delay_fall_ns of the same run.

### hd_ls (ls bench)

| Block | Crossing | Figure | Value | Budget | Met |
| --- | --- | --- | --- | --- | --- |
| hd_ls | slow_cold | delay_rise_ns | 1.274 | under 3 ns | yes |
| hd_ls | slow_cold | delay_fall_ns | 1.024 | under 3 ns | yes |
| hd_ls | slow_cold | skew_ns | 0.2495 | within 1 ns | yes |
| hd_ls | slow_cold | outb_delay_rise_ns | 1.078 | under 3 ns | yes |
| hd_ls | slow_cold | outb_delay_fall_ns | 1.219 | under 3 ns | yes |
| hd_ls | slow_cold | outb_skew_ns | -0.1406 | within 1 ns | yes |
| hd_ls | slow_cold | vneg0_delay_rise_ns | 2.927 | switches at VNEG = 0 | yes |
| hd_ls | slow_cold | vneg0_delay_fall_ns | 1.171 | switches at VNEG = 0 | yes |
| hd_ls | slow_cold | vneg0_skew_ns | 1.756 | within 1 ns | **no** |
| hd_ls | slow_cold | out_high_v | 1.65 |  |  |
| hd_ls | slow_cold | out_low_v | -1.65 |  |  |
| hd_ls | slow_cold | vneg0_out_low_v | 7.521e-09 |  |  |
| hd_ls | fast_hot_low | delay_rise_ns | 1.079 | under 3 ns | yes |
| hd_ls | fast_hot_low | delay_fall_ns | 0.793 | under 3 ns | yes |
| hd_ls | fast_hot_low | skew_ns | 0.286 | within 1 ns | yes |
| hd_ls | fast_hot_low | outb_delay_rise_ns | 0.8349 | under 3 ns | yes |
| hd_ls | fast_hot_low | outb_delay_fall_ns | 1.036 | under 3 ns | yes |
| hd_ls | fast_hot_low | outb_skew_ns | -0.2006 | within 1 ns | yes |
| hd_ls | fast_hot_low | vneg0_delay_rise_ns | 2.015 | switches at VNEG = 0 | yes |
| hd_ls | fast_hot_low | vneg0_delay_fall_ns | 0.9218 | switches at VNEG = 0 | yes |
| hd_ls | fast_hot_low | vneg0_skew_ns | 1.094 | within 1 ns | **no** |
| hd_ls | fast_hot_low | out_high_v | 1.65 |  |  |
| hd_ls | fast_hot_low | out_low_v | -1.65 |  |  |
| hd_ls | fast_hot_low | vneg0_out_low_v | 1.486e-08 |  |  |
| hd_ls | pvdd_low | delay_rise_ns | 1.061 | under 3 ns | yes |
| hd_ls | pvdd_low | delay_fall_ns | 0.7795 | under 3 ns | yes |
| hd_ls | pvdd_low | skew_ns | 0.2811 | within 1 ns | yes |
| hd_ls | pvdd_low | outb_delay_rise_ns | 0.8185 | under 3 ns | yes |
| hd_ls | pvdd_low | outb_delay_fall_ns | 1.018 | under 3 ns | yes |
| hd_ls | pvdd_low | outb_skew_ns | -0.1997 | within 1 ns | yes |
| hd_ls | pvdd_low | vneg0_delay_rise_ns | 2.306 | switches at VNEG = 0 | yes |
| hd_ls | pvdd_low | vneg0_delay_fall_ns | 0.94 | switches at VNEG = 0 | yes |
| hd_ls | pvdd_low | vneg0_skew_ns | 1.366 | within 1 ns | **no** |
| hd_ls | pvdd_low | out_high_v | 1.65 |  |  |
| hd_ls | pvdd_low | out_low_v | -1.65 |  |  |
| hd_ls | pvdd_low | vneg0_out_low_v | 7.678e-09 |  |  |
| hd_ls | dvdd_low | delay_rise_ns | 0.9995 | under 3 ns | yes |
| hd_ls | dvdd_low | delay_fall_ns | 0.7687 | under 3 ns | yes |
| hd_ls | dvdd_low | skew_ns | 0.2308 | within 1 ns | yes |
| hd_ls | dvdd_low | outb_delay_rise_ns | 0.8151 | under 3 ns | yes |
| hd_ls | dvdd_low | outb_delay_fall_ns | 0.9518 | under 3 ns | yes |
| hd_ls | dvdd_low | outb_skew_ns | -0.1366 | within 1 ns | yes |
| hd_ls | dvdd_low | vneg0_delay_rise_ns | 1.739 | switches at VNEG = 0 | yes |
| hd_ls | dvdd_low | vneg0_delay_fall_ns | 0.8427 | switches at VNEG = 0 | yes |
| hd_ls | dvdd_low | vneg0_skew_ns | 0.8959 | within 1 ns | yes |
| hd_ls | dvdd_low | out_high_v | 1.95 |  |  |
| hd_ls | dvdd_low | out_low_v | -1.95 |  |  |
| hd_ls | dvdd_low | vneg0_out_low_v | 7.113e-09 |  |  |
| hd_ls | ss_hot_pvdd_low | delay_rise_ns | 1.273 | under 3 ns | yes |
| hd_ls | ss_hot_pvdd_low | delay_fall_ns | 0.8955 | under 3 ns | yes |
| hd_ls | ss_hot_pvdd_low | skew_ns | 0.3771 | within 1 ns | yes |
| hd_ls | ss_hot_pvdd_low | outb_delay_rise_ns | 0.9493 | under 3 ns | yes |
| hd_ls | ss_hot_pvdd_low | outb_delay_fall_ns | 1.214 | under 3 ns | yes |
| hd_ls | ss_hot_pvdd_low | outb_skew_ns | -0.2646 | within 1 ns | yes |
| hd_ls | ss_hot_pvdd_low | vneg0_delay_rise_ns | 2.747 | switches at VNEG = 0 | yes |
| hd_ls | ss_hot_pvdd_low | vneg0_delay_fall_ns | 1.175 | switches at VNEG = 0 | yes |
| hd_ls | ss_hot_pvdd_low | vneg0_skew_ns | 1.572 | within 1 ns | **no** |
| hd_ls | ss_hot_pvdd_low | out_high_v | 1.65 |  |  |
| hd_ls | ss_hot_pvdd_low | out_low_v | -1.65 |  |  |
| hd_ls | ss_hot_pvdd_low | vneg0_out_low_v | 1.15e-08 |  |  |
| hd_ls | ss_hot_dvdd_low | delay_rise_ns | 1.215 | under 3 ns | yes |
| hd_ls | ss_hot_dvdd_low | delay_fall_ns | 0.9083 | under 3 ns | yes |
| hd_ls | ss_hot_dvdd_low | skew_ns | 0.3071 | within 1 ns | yes |
| hd_ls | ss_hot_dvdd_low | outb_delay_rise_ns | 0.9747 | under 3 ns | yes |
| hd_ls | ss_hot_dvdd_low | outb_delay_fall_ns | 1.147 | under 3 ns | yes |
| hd_ls | ss_hot_dvdd_low | outb_skew_ns | -0.1726 | within 1 ns | yes |
| hd_ls | ss_hot_dvdd_low | vneg0_delay_rise_ns | 2.114 | switches at VNEG = 0 | yes |
| hd_ls | ss_hot_dvdd_low | vneg0_delay_fall_ns | 1.041 | switches at VNEG = 0 | yes |
| hd_ls | ss_hot_dvdd_low | vneg0_skew_ns | 1.073 | within 1 ns | **no** |
| hd_ls | ss_hot_dvdd_low | out_high_v | 1.95 |  |  |
| hd_ls | ss_hot_dvdd_low | out_low_v | -1.95 |  |  |
| hd_ls | ss_hot_dvdd_low | vneg0_out_low_v | 1.052e-08 |  |  |
| hd_ls | ff_cold_pvdd_low | delay_rise_ns | 0.8895 | under 3 ns | yes |
| hd_ls | ff_cold_pvdd_low | delay_fall_ns | 0.6821 | under 3 ns | yes |
| hd_ls | ff_cold_pvdd_low | skew_ns | 0.2074 | within 1 ns | yes |
| hd_ls | ff_cold_pvdd_low | outb_delay_rise_ns | 0.7094 | under 3 ns | yes |
| hd_ls | ff_cold_pvdd_low | outb_delay_fall_ns | 0.8595 | under 3 ns | yes |
| hd_ls | ff_cold_pvdd_low | outb_skew_ns | -0.1501 | within 1 ns | yes |
| hd_ls | ff_cold_pvdd_low | vneg0_delay_rise_ns | 1.909 | switches at VNEG = 0 | yes |
| hd_ls | ff_cold_pvdd_low | vneg0_delay_fall_ns | 0.7651 | switches at VNEG = 0 | yes |
| hd_ls | ff_cold_pvdd_low | vneg0_skew_ns | 1.144 | within 1 ns | **no** |
| hd_ls | ff_cold_pvdd_low | out_high_v | 1.65 |  |  |
| hd_ls | ff_cold_pvdd_low | out_low_v | -1.65 |  |  |
| hd_ls | ff_cold_pvdd_low | vneg0_out_low_v | 5.768e-09 |  |  |
| hd_ls | ff_cold_dvdd_low | delay_rise_ns | 0.8328 | under 3 ns | yes |
| hd_ls | ff_cold_dvdd_low | delay_fall_ns | 0.6587 | under 3 ns | yes |
| hd_ls | ff_cold_dvdd_low | skew_ns | 0.1742 | within 1 ns | yes |
| hd_ls | ff_cold_dvdd_low | outb_delay_rise_ns | 0.6904 | under 3 ns | yes |
| hd_ls | ff_cold_dvdd_low | outb_delay_fall_ns | 0.8 | under 3 ns | yes |
| hd_ls | ff_cold_dvdd_low | outb_skew_ns | -0.1095 | within 1 ns | yes |
| hd_ls | ff_cold_dvdd_low | vneg0_delay_rise_ns | 1.429 | switches at VNEG = 0 | yes |
| hd_ls | ff_cold_dvdd_low | vneg0_delay_fall_ns | 0.6981 | switches at VNEG = 0 | yes |
| hd_ls | ff_cold_dvdd_low | vneg0_skew_ns | 0.731 | within 1 ns | yes |
| hd_ls | ff_cold_dvdd_low | out_high_v | 1.95 |  |  |
| hd_ls | ff_cold_dvdd_low | out_low_v | -1.95 |  |  |
| hd_ls | ff_cold_dvdd_low | vneg0_out_low_v | 5.431e-09 |  |  |
| hd_ls | ss_passive_low | delay_rise_ns | 1.124 | under 3 ns | yes |
| hd_ls | ss_passive_low | delay_fall_ns | 0.8379 | under 3 ns | yes |
| hd_ls | ss_passive_low | skew_ns | 0.2862 | within 1 ns | yes |
| hd_ls | ss_passive_low | outb_delay_rise_ns | 0.8903 | under 3 ns | yes |
| hd_ls | ss_passive_low | outb_delay_fall_ns | 1.069 | under 3 ns | yes |
| hd_ls | ss_passive_low | outb_skew_ns | -0.1785 | within 1 ns | yes |
| hd_ls | ss_passive_low | vneg0_delay_rise_ns | 2.287 | switches at VNEG = 0 | yes |
| hd_ls | ss_passive_low | vneg0_delay_fall_ns | 1.001 | switches at VNEG = 0 | yes |
| hd_ls | ss_passive_low | vneg0_skew_ns | 1.286 | within 1 ns | **no** |
| hd_ls | ss_passive_low | out_high_v | 1.8 |  |  |
| hd_ls | ss_passive_low | out_low_v | -1.8 |  |  |
| hd_ls | ss_passive_low | vneg0_out_low_v | 8.272e-09 |  |  |
| hd_ls | ff_passive_high | delay_rise_ns | 0.8913 | under 3 ns | yes |
| hd_ls | ff_passive_high | delay_fall_ns | 0.6651 | under 3 ns | yes |
| hd_ls | ff_passive_high | skew_ns | 0.2263 | within 1 ns | yes |
| hd_ls | ff_passive_high | outb_delay_rise_ns | 0.698 | under 3 ns | yes |
| hd_ls | ff_passive_high | outb_delay_fall_ns | 0.8566 | under 3 ns | yes |
| hd_ls | ff_passive_high | outb_skew_ns | -0.1586 | within 1 ns | yes |
| hd_ls | ff_passive_high | vneg0_delay_rise_ns | 1.651 | switches at VNEG = 0 | yes |
| hd_ls | ff_passive_high | vneg0_delay_fall_ns | 0.7474 | switches at VNEG = 0 | yes |
| hd_ls | ff_passive_high | vneg0_skew_ns | 0.9035 | within 1 ns | yes |
| hd_ls | ff_passive_high | out_high_v | 1.8 |  |  |
| hd_ls | ff_passive_high | out_low_v | -1.8 |  |  |
| hd_ls | ff_passive_high | vneg0_out_low_v | 6.561e-09 |  |  |
| hd_ls | ss_passive_low_1v65 | delay_rise_ns | 1.321 | under 3 ns | yes |
| hd_ls | ss_passive_low_1v65 | delay_fall_ns | 1.012 | under 3 ns | yes |
| hd_ls | ss_passive_low_1v65 | skew_ns | 0.3088 | within 1 ns | yes |
| hd_ls | ss_passive_low_1v65 | outb_delay_rise_ns | 1.073 | under 3 ns | yes |
| hd_ls | ss_passive_low_1v65 | outb_delay_fall_ns | 1.259 | under 3 ns | yes |
| hd_ls | ss_passive_low_1v65 | outb_skew_ns | -0.1862 | within 1 ns | yes |
| hd_ls | ss_passive_low_1v65 | vneg0_delay_rise_ns | 2.892 | switches at VNEG = 0 | yes |
| hd_ls | ss_passive_low_1v65 | vneg0_delay_fall_ns | 1.216 | switches at VNEG = 0 | yes |
| hd_ls | ss_passive_low_1v65 | vneg0_skew_ns | 1.676 | within 1 ns | **no** |
| hd_ls | ss_passive_low_1v65 | out_high_v | 1.65 |  |  |
| hd_ls | ss_passive_low_1v65 | out_low_v | -1.65 |  |  |
| hd_ls | ss_passive_low_1v65 | vneg0_out_low_v | 8.798e-09 |  |  |
| hd_ls | ff_passive_high_1v65 | delay_rise_ns | 1.015 | under 3 ns | yes |
| hd_ls | ff_passive_high_1v65 | delay_fall_ns | 0.7741 | under 3 ns | yes |
| hd_ls | ff_passive_high_1v65 | skew_ns | 0.241 | within 1 ns | yes |
| hd_ls | ff_passive_high_1v65 | outb_delay_rise_ns | 0.8112 | under 3 ns | yes |
| hd_ls | ff_passive_high_1v65 | outb_delay_fall_ns | 0.9765 | under 3 ns | yes |
| hd_ls | ff_passive_high_1v65 | outb_skew_ns | -0.1653 | within 1 ns | yes |
| hd_ls | ff_passive_high_1v65 | vneg0_delay_rise_ns | 1.999 | switches at VNEG = 0 | yes |
| hd_ls | ff_passive_high_1v65 | vneg0_delay_fall_ns | 0.8719 | switches at VNEG = 0 | yes |
| hd_ls | ff_passive_high_1v65 | vneg0_skew_ns | 1.127 | within 1 ns | **no** |
| hd_ls | ff_passive_high_1v65 | out_high_v | 1.65 |  |  |
| hd_ls | ff_passive_high_1v65 | out_low_v | -1.65 |  |  |
| hd_ls | ff_passive_high_1v65 | vneg0_out_low_v | 6.789e-09 |  |  |
| hd_ls | tt | delay_rise_ns | 0.9968 | under 3 ns | yes |
| hd_ls | tt | delay_fall_ns | 0.7427 | under 3 ns | yes |
| hd_ls | tt | skew_ns | 0.2542 | within 1 ns | yes |
| hd_ls | tt | outb_delay_rise_ns | 0.7846 | under 3 ns | yes |
| hd_ls | tt | outb_delay_fall_ns | 0.9526 | under 3 ns | yes |
| hd_ls | tt | outb_skew_ns | -0.1679 | within 1 ns | yes |
| hd_ls | tt | vneg0_delay_rise_ns | 1.935 | switches at VNEG = 0 | yes |
| hd_ls | tt | vneg0_delay_fall_ns | 0.8592 | switches at VNEG = 0 | yes |
| hd_ls | tt | vneg0_skew_ns | 1.076 | within 1 ns | **no** |
| hd_ls | tt | out_high_v | 1.8 |  |  |
| hd_ls | tt | out_low_v | -1.8 |  |  |
| hd_ls | tt | vneg0_out_low_v | 7.326e-09 |  |  |
| hd_ls | ss_hot | delay_rise_ns | 1.386 | under 3 ns | yes |
| hd_ls | ss_hot | delay_fall_ns | 1.016 | under 3 ns | yes |
| hd_ls | ss_hot | skew_ns | 0.3693 | within 1 ns | yes |
| hd_ls | ss_hot | outb_delay_rise_ns | 1.084 | under 3 ns | yes |
| hd_ls | ss_hot | outb_delay_fall_ns | 1.316 | under 3 ns | yes |
| hd_ls | ss_hot | outb_skew_ns | -0.2321 | within 1 ns | yes |
| hd_ls | ss_hot | vneg0_delay_rise_ns | 2.856 | switches at VNEG = 0 | yes |
| hd_ls | ss_hot | vneg0_delay_fall_ns | 1.273 | switches at VNEG = 0 | yes |
| hd_ls | ss_hot | vneg0_skew_ns | 1.582 | within 1 ns | **no** |
| hd_ls | ss_hot | out_high_v | 1.65 |  |  |
| hd_ls | ss_hot | out_low_v | -1.65 |  |  |
| hd_ls | ss_hot | vneg0_out_low_v | 1.15e-08 |  |  |
| hd_ls | ff_cold | delay_rise_ns | 0.7452 | under 3 ns | yes |
| hd_ls | ff_cold | delay_fall_ns | 0.5647 | under 3 ns | yes |
| hd_ls | ff_cold | skew_ns | 0.1805 | within 1 ns | yes |
| hd_ls | ff_cold | outb_delay_rise_ns | 0.591 | under 3 ns | yes |
| hd_ls | ff_cold | outb_delay_fall_ns | 0.7169 | under 3 ns | yes |
| hd_ls | ff_cold | outb_skew_ns | -0.1258 | within 1 ns | yes |
| hd_ls | ff_cold | vneg0_delay_rise_ns | 1.344 | switches at VNEG = 0 | yes |
| hd_ls | ff_cold | vneg0_delay_fall_ns | 0.6213 | switches at VNEG = 0 | yes |
| hd_ls | ff_cold | vneg0_skew_ns | 0.7229 | within 1 ns | yes |
| hd_ls | ff_cold | out_high_v | 1.95 |  |  |
| hd_ls | ff_cold | out_low_v | -1.95 |  |  |
| hd_ls | ff_cold | vneg0_out_low_v | 5.431e-09 |  |  |

### hd_drv, hd_stage (drv bench)

| Block | Crossing | Figure | Value | Budget | Met |
| --- | --- | --- | --- | --- | --- |
| hd_drv, hd_stage | slow_cold | vth_n_v | 0.8901 |  |  |
| hd_drv, hd_stage | slow_cold | vth_p_v | 1.137 |  |  |
| hd_drv, hd_stage | slow_cold | hold_release_p_v | 1.192 |  |  |
| hd_drv, hd_stage | slow_cold | hold_release_n_v | 1.191 |  |  |
| hd_drv, hd_stage | slow_cold | ron_p_ohm | 0.685 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | slow_cold | ron_n_ohm | 0.6412 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | slow_cold | pg_fall_ns | 1.471 | under 2 ns | yes |
| hd_drv, hd_stage | slow_cold | pg_rise_ns | 0.8896 | under 2 ns | yes |
| hd_drv, hd_stage | slow_cold | ng_fall_ns | 1.028 | under 2 ns | yes |
| hd_drv, hd_stage | slow_cold | ng_rise_ns | 1.522 | under 2 ns | yes |
| hd_drv, hd_stage | slow_cold | dead_rise_ns | 1.363 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | slow_cold | dead_fall_ns | 1.098 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | slow_cold | delay_rise_ns | 3.974 |  |  |
| hd_drv, hd_stage | slow_cold | ng_kick_v | 0.2903 | below vth_n_v | yes |
| hd_drv, hd_stage | slow_cold | pg_kick_v | 0.5253 | below vth_p_v | yes |
| hd_drv, hd_stage | slow_cold | delay_fall_ns | 3.47 |  |  |
| hd_drv, hd_stage | fast_hot_low | vth_n_v | 0.645 |  |  |
| hd_drv, hd_stage | fast_hot_low | vth_p_v | 0.8474 |  |  |
| hd_drv, hd_stage | fast_hot_low | hold_release_p_v | 1.126 |  |  |
| hd_drv, hd_stage | fast_hot_low | hold_release_n_v | 1.126 |  |  |
| hd_drv, hd_stage | fast_hot_low | ron_p_ohm | 0.8188 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | fast_hot_low | ron_n_ohm | 0.8223 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | fast_hot_low | pg_fall_ns | 1.75 | under 2 ns | yes |
| hd_drv, hd_stage | fast_hot_low | pg_rise_ns | 1.042 | under 2 ns | yes |
| hd_drv, hd_stage | fast_hot_low | ng_fall_ns | 1.285 | under 2 ns | yes |
| hd_drv, hd_stage | fast_hot_low | ng_rise_ns | 1.687 | under 2 ns | yes |
| hd_drv, hd_stage | fast_hot_low | dead_rise_ns | 1.243 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | fast_hot_low | dead_fall_ns | 1.042 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | fast_hot_low | delay_rise_ns | 3.937 |  |  |
| hd_drv, hd_stage | fast_hot_low | ng_kick_v | 0.3372 | below vth_n_v | yes |
| hd_drv, hd_stage | fast_hot_low | pg_kick_v | 0.5064 | below vth_p_v | yes |
| hd_drv, hd_stage | fast_hot_low | delay_fall_ns | 3.423 |  |  |
| hd_drv, hd_stage | pvdd_low | vth_n_v | 0.7749 |  |  |
| hd_drv, hd_stage | pvdd_low | vth_p_v | 1.002 |  |  |
| hd_drv, hd_stage | pvdd_low | hold_release_p_v | 1.157 |  |  |
| hd_drv, hd_stage | pvdd_low | hold_release_n_v | 1.156 |  |  |
| hd_drv, hd_stage | pvdd_low | ron_p_ohm | 0.748 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | pvdd_low | ron_n_ohm | 0.7186 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | pvdd_low | pg_fall_ns | 1.576 | under 2 ns | yes |
| hd_drv, hd_stage | pvdd_low | pg_rise_ns | 0.9562 | under 2 ns | yes |
| hd_drv, hd_stage | pvdd_low | ng_fall_ns | 1.129 | under 2 ns | yes |
| hd_drv, hd_stage | pvdd_low | ng_rise_ns | 1.603 | under 2 ns | yes |
| hd_drv, hd_stage | pvdd_low | dead_rise_ns | 1.31 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | pvdd_low | dead_fall_ns | 1.069 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | pvdd_low | delay_rise_ns | 3.821 |  |  |
| hd_drv, hd_stage | pvdd_low | ng_kick_v | 0.3031 | below vth_n_v | yes |
| hd_drv, hd_stage | pvdd_low | pg_kick_v | 0.5279 | below vth_p_v | yes |
| hd_drv, hd_stage | pvdd_low | delay_fall_ns | 3.296 |  |  |
| hd_drv, hd_stage | dvdd_low | vth_n_v | 0.7648 |  |  |
| hd_drv, hd_stage | dvdd_low | vth_p_v | 0.9907 |  |  |
| hd_drv, hd_stage | dvdd_low | hold_release_p_v | 1.311 |  |  |
| hd_drv, hd_stage | dvdd_low | hold_release_n_v | 1.311 |  |  |
| hd_drv, hd_stage | dvdd_low | ron_p_ohm | 0.6544 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | dvdd_low | ron_n_ohm | 0.6503 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | dvdd_low | pg_fall_ns | 1.576 | under 2 ns | yes |
| hd_drv, hd_stage | dvdd_low | pg_rise_ns | 0.8633 | under 2 ns | yes |
| hd_drv, hd_stage | dvdd_low | ng_fall_ns | 1.021 | under 2 ns | yes |
| hd_drv, hd_stage | dvdd_low | ng_rise_ns | 1.375 | under 2 ns | yes |
| hd_drv, hd_stage | dvdd_low | dead_rise_ns | 1.074 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | dvdd_low | dead_fall_ns | 0.8406 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | dvdd_low | delay_rise_ns | 3.424 |  |  |
| hd_drv, hd_stage | dvdd_low | ng_kick_v | 0.2681 | below vth_n_v | yes |
| hd_drv, hd_stage | dvdd_low | pg_kick_v | 0.603 | below vth_p_v | yes |
| hd_drv, hd_stage | dvdd_low | delay_fall_ns | 2.933 |  |  |
| hd_drv, hd_stage | ss_hot_pvdd_low | vth_n_v | 0.7594 |  |  |
| hd_drv, hd_stage | ss_hot_pvdd_low | vth_p_v | 0.9692 |  |  |
| hd_drv, hd_stage | ss_hot_pvdd_low | hold_release_p_v | 1.166 |  |  |
| hd_drv, hd_stage | ss_hot_pvdd_low | hold_release_n_v | 1.166 |  |  |
| hd_drv, hd_stage | ss_hot_pvdd_low | ron_p_ohm | 0.907 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | ron_n_ohm | 0.8957 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | pg_fall_ns | 1.789 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | pg_rise_ns | 1.122 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | ng_fall_ns | 1.357 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | ng_rise_ns | 1.849 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | dead_rise_ns | 1.493 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | dead_fall_ns | 1.263 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | delay_rise_ns | 4.462 |  |  |
| hd_drv, hd_stage | ss_hot_pvdd_low | ng_kick_v | 0.3596 | below vth_n_v | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | pg_kick_v | 0.5223 | below vth_p_v | yes |
| hd_drv, hd_stage | ss_hot_pvdd_low | delay_fall_ns | 3.86 |  |  |
| hd_drv, hd_stage | ss_hot_dvdd_low | vth_n_v | 0.7484 |  |  |
| hd_drv, hd_stage | ss_hot_dvdd_low | vth_p_v | 0.9588 |  |  |
| hd_drv, hd_stage | ss_hot_dvdd_low | hold_release_p_v | 1.326 |  |  |
| hd_drv, hd_stage | ss_hot_dvdd_low | hold_release_n_v | 1.326 |  |  |
| hd_drv, hd_stage | ss_hot_dvdd_low | ron_p_ohm | 0.7892 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | ron_n_ohm | 0.8009 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | pg_fall_ns | 1.734 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | pg_rise_ns | 1.009 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | ng_fall_ns | 1.206 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | ng_rise_ns | 1.581 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | dead_rise_ns | 1.211 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | dead_fall_ns | 0.9891 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | delay_rise_ns | 4.003 |  |  |
| hd_drv, hd_stage | ss_hot_dvdd_low | ng_kick_v | 0.3458 | below vth_n_v | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | pg_kick_v | 0.5974 | below vth_p_v | yes |
| hd_drv, hd_stage | ss_hot_dvdd_low | delay_fall_ns | 3.451 |  |  |
| hd_drv, hd_stage | ff_cold_pvdd_low | vth_n_v | 0.7779 |  |  |
| hd_drv, hd_stage | ff_cold_pvdd_low | vth_p_v | 1.016 |  |  |
| hd_drv, hd_stage | ff_cold_pvdd_low | hold_release_p_v | 1.147 |  |  |
| hd_drv, hd_stage | ff_cold_pvdd_low | hold_release_n_v | 1.146 |  |  |
| hd_drv, hd_stage | ff_cold_pvdd_low | ron_p_ohm | 0.6196 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | ron_n_ohm | 0.5943 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | pg_fall_ns | 1.466 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | pg_rise_ns | 0.8257 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | ng_fall_ns | 0.9774 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | ng_rise_ns | 1.398 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | dead_rise_ns | 1.163 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | dead_fall_ns | 0.9117 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | delay_rise_ns | 3.323 |  |  |
| hd_drv, hd_stage | ff_cold_pvdd_low | ng_kick_v | 0.264 | below vth_n_v | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | pg_kick_v | 0.5171 | below vth_p_v | yes |
| hd_drv, hd_stage | ff_cold_pvdd_low | delay_fall_ns | 2.853 |  |  |
| hd_drv, hd_stage | ff_cold_dvdd_low | vth_n_v | 0.7688 |  |  |
| hd_drv, hd_stage | ff_cold_dvdd_low | vth_p_v | 1.004 |  |  |
| hd_drv, hd_stage | ff_cold_dvdd_low | hold_release_p_v | 1.291 |  |  |
| hd_drv, hd_stage | ff_cold_dvdd_low | hold_release_n_v | 1.291 |  |  |
| hd_drv, hd_stage | ff_cold_dvdd_low | ron_p_ohm | 0.5455 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | ron_n_ohm | 0.5449 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | pg_fall_ns | 1.423 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | pg_rise_ns | 0.7505 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | ng_fall_ns | 0.8971 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | ng_rise_ns | 1.206 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | dead_rise_ns | 0.9356 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | dead_fall_ns | 0.7282 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | delay_rise_ns | 2.964 |  |  |
| hd_drv, hd_stage | ff_cold_dvdd_low | ng_kick_v | 0.2303 | below vth_n_v | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | pg_kick_v | 0.5957 | below vth_p_v | yes |
| hd_drv, hd_stage | ff_cold_dvdd_low | delay_fall_ns | 2.558 |  |  |
| hd_drv, hd_stage | ss_passive_low | vth_n_v | 0.8265 |  |  |
| hd_drv, hd_stage | ss_passive_low | vth_p_v | 1.057 |  |  |
| hd_drv, hd_stage | ss_passive_low | hold_release_p_v | 1.256 |  |  |
| hd_drv, hd_stage | ss_passive_low | hold_release_n_v | 1.256 |  |  |
| hd_drv, hd_stage | ss_passive_low | ron_p_ohm | 0.7297 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_passive_low | ron_n_ohm | 0.7064 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_passive_low | pg_fall_ns | 1.583 | under 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low | pg_rise_ns | 0.9371 | under 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low | ng_fall_ns | 1.093 | under 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low | ng_rise_ns | 1.536 | under 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low | dead_rise_ns | 1.274 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low | dead_fall_ns | 1.026 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low | delay_rise_ns | 3.821 |  |  |
| hd_drv, hd_stage | ss_passive_low | ng_kick_v | 0.3223 | below vth_n_v | yes |
| hd_drv, hd_stage | ss_passive_low | pg_kick_v | 0.5692 | below vth_p_v | yes |
| hd_drv, hd_stage | ss_passive_low | delay_fall_ns | 3.284 |  |  |
| hd_drv, hd_stage | ff_passive_high | (all) | no figures: a row was not measured | | no |
| hd_drv, hd_stage | ss_passive_low_1v65 | vth_n_v | 0.8314 |  |  |
| hd_drv, hd_stage | ss_passive_low_1v65 | vth_p_v | 1.062 |  |  |
| hd_drv, hd_stage | ss_passive_low_1v65 | hold_release_p_v | 1.182 |  |  |
| hd_drv, hd_stage | ss_passive_low_1v65 | hold_release_n_v | 1.181 |  |  |
| hd_drv, hd_stage | ss_passive_low_1v65 | ron_p_ohm | 0.7871 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | ron_n_ohm | 0.7484 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | pg_fall_ns | 1.593 | under 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | pg_rise_ns | 0.9934 | under 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | ng_fall_ns | 1.159 | under 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | ng_rise_ns | 1.674 | under 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | dead_rise_ns | 1.422 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | dead_fall_ns | 1.175 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | delay_rise_ns | 4.227 |  |  |
| hd_drv, hd_stage | ss_passive_low_1v65 | ng_kick_v | 0.3482 | below vth_n_v | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | pg_kick_v | 0.5302 | below vth_p_v | yes |
| hd_drv, hd_stage | ss_passive_low_1v65 | delay_fall_ns | 3.695 |  |  |
| hd_drv, hd_stage | ff_passive_high_1v65 | vth_n_v | 0.7182 |  |  |
| hd_drv, hd_stage | ff_passive_high_1v65 | vth_p_v | 0.9402 |  |  |
| hd_drv, hd_stage | ff_passive_high_1v65 | hold_release_p_v | 1.136 |  |  |
| hd_drv, hd_stage | ff_passive_high_1v65 | hold_release_n_v | 1.136 |  |  |
| hd_drv, hd_stage | ff_passive_high_1v65 | ron_p_ohm | 0.7108 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | ron_n_ohm | 0.69 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | pg_fall_ns | 1.582 | under 2 ns | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | pg_rise_ns | 0.9214 | under 2 ns | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | ng_fall_ns | 1.1 | under 2 ns | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | ng_rise_ns | 1.532 | under 2 ns | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | dead_rise_ns | 1.206 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | dead_fall_ns | 0.9705 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | delay_rise_ns | 3.629 |  |  |
| hd_drv, hd_stage | ff_passive_high_1v65 | ng_kick_v | 0.2785 | below vth_n_v | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | pg_kick_v | 0.5205 | below vth_p_v | yes |
| hd_drv, hd_stage | ff_passive_high_1v65 | delay_fall_ns | 3.152 |  |  |
| hd_drv, hd_stage | tt | vth_n_v | 0.7698 |  |  |
| hd_drv, hd_stage | tt | vth_p_v | 0.9962 |  |  |
| hd_drv, hd_stage | tt | hold_release_p_v | 1.236 |  |  |
| hd_drv, hd_stage | tt | hold_release_n_v | 1.236 |  |  |
| hd_drv, hd_stage | tt | ron_p_ohm | 0.6958 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | tt | ron_n_ohm | 0.6803 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | tt | pg_fall_ns | 1.593 | under 2 ns | yes |
| hd_drv, hd_stage | tt | pg_rise_ns | 0.9049 | under 2 ns | yes |
| hd_drv, hd_stage | tt | ng_fall_ns | 1.067 | under 2 ns | yes |
| hd_drv, hd_stage | tt | ng_rise_ns | 1.475 | under 2 ns | yes |
| hd_drv, hd_stage | tt | dead_rise_ns | 1.179 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | tt | dead_fall_ns | 0.938 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | tt | delay_rise_ns | 3.564 |  |  |
| hd_drv, hd_stage | tt | ng_kick_v | 0.2775 | below vth_n_v | yes |
| hd_drv, hd_stage | tt | pg_kick_v | 0.5695 | below vth_p_v | yes |
| hd_drv, hd_stage | tt | delay_fall_ns | 3.065 |  |  |
| hd_drv, hd_stage | ss_hot | vth_n_v | 0.7594 |  |  |
| hd_drv, hd_stage | ss_hot | vth_p_v | 0.9692 |  |  |
| hd_drv, hd_stage | ss_hot | hold_release_p_v | 1.166 |  |  |
| hd_drv, hd_stage | ss_hot | hold_release_n_v | 1.166 |  |  |
| hd_drv, hd_stage | ss_hot | ron_p_ohm | 0.907 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_hot | ron_n_ohm | 0.8957 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ss_hot | pg_fall_ns | 1.791 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot | pg_rise_ns | 1.122 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot | ng_fall_ns | 1.357 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot | ng_rise_ns | 1.849 | under 2 ns | yes |
| hd_drv, hd_stage | ss_hot | dead_rise_ns | 1.496 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_hot | dead_fall_ns | 1.263 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ss_hot | delay_rise_ns | 4.579 |  |  |
| hd_drv, hd_stage | ss_hot | ng_kick_v | 0.3755 | below vth_n_v | yes |
| hd_drv, hd_stage | ss_hot | pg_kick_v | 0.5222 | below vth_p_v | yes |
| hd_drv, hd_stage | ss_hot | delay_fall_ns | 3.99 |  |  |
| hd_drv, hd_stage | ff_cold | vth_n_v | 0.7688 |  |  |
| hd_drv, hd_stage | ff_cold | vth_p_v | 1.004 |  |  |
| hd_drv, hd_stage | ff_cold | hold_release_p_v | 1.291 |  |  |
| hd_drv, hd_stage | ff_cold | hold_release_n_v | 1.291 |  |  |
| hd_drv, hd_stage | ff_cold | ron_p_ohm | 0.5455 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ff_cold | ron_n_ohm | 0.5449 | at most 1.0 ohm | yes |
| hd_drv, hd_stage | ff_cold | pg_fall_ns | 1.423 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold | pg_rise_ns | 0.7506 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold | ng_fall_ns | 0.8975 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold | ng_rise_ns | 1.206 | under 2 ns | yes |
| hd_drv, hd_stage | ff_cold | dead_rise_ns | 0.9353 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ff_cold | dead_fall_ns | 0.7279 | 0.7 to 2 ns | yes |
| hd_drv, hd_stage | ff_cold | delay_rise_ns | 2.881 |  |  |
| hd_drv, hd_stage | ff_cold | ng_kick_v | 0.2306 | below vth_n_v | yes |
| hd_drv, hd_stage | ff_cold | pg_kick_v | 0.5956 | below vth_p_v | yes |
| hd_drv, hd_stage | ff_cold | delay_fall_ns | 2.448 |  |  |

### hd_nov (nov bench)

| Block | Crossing | Figure | Value | Budget | Met |
| --- | --- | --- | --- | --- | --- |
| hd_nov | slow_cold | gap_fall_ns | 19.13 | positive, 10 ns at tt | yes |
| hd_nov | slow_cold | gap_rise_ns | 19.13 | positive, 10 ns at tt | yes |
| hd_nov | slow_cold | phi1_width_ns | 306.5 |  |  |
| hd_nov | fast_hot_low | gap_fall_ns | 9.969 | positive, 10 ns at tt | yes |
| hd_nov | fast_hot_low | gap_rise_ns | 9.969 | positive, 10 ns at tt | yes |
| hd_nov | fast_hot_low | phi1_width_ns | 315.6 |  |  |
| hd_nov | pvdd_low | gap_fall_ns | 8.414 | positive, 10 ns at tt | yes |
| hd_nov | pvdd_low | gap_rise_ns | 8.412 | positive, 10 ns at tt | yes |
| hd_nov | pvdd_low | phi1_width_ns | 317.2 |  |  |
| hd_nov | dvdd_low | gap_fall_ns | 13.67 | positive, 10 ns at tt | yes |
| hd_nov | dvdd_low | gap_rise_ns | 13.67 | positive, 10 ns at tt | yes |
| hd_nov | dvdd_low | phi1_width_ns | 312 |  |  |
| hd_nov | ss_hot_pvdd_low | gap_fall_ns | 12.07 | positive, 10 ns at tt | yes |
| hd_nov | ss_hot_pvdd_low | gap_rise_ns | 12.07 | positive, 10 ns at tt | yes |
| hd_nov | ss_hot_pvdd_low | phi1_width_ns | 313.5 |  |  |
| hd_nov | ss_hot_dvdd_low | gap_fall_ns | 18.15 | positive, 10 ns at tt | yes |
| hd_nov | ss_hot_dvdd_low | gap_rise_ns | 18.15 | positive, 10 ns at tt | yes |
| hd_nov | ss_hot_dvdd_low | phi1_width_ns | 307.5 |  |  |
| hd_nov | ff_cold_pvdd_low | gap_fall_ns | 6.444 | positive, 10 ns at tt | yes |
| hd_nov | ff_cold_pvdd_low | gap_rise_ns | 6.443 | positive, 10 ns at tt | yes |
| hd_nov | ff_cold_pvdd_low | phi1_width_ns | 319.2 |  |  |
| hd_nov | ff_cold_dvdd_low | gap_fall_ns | 11.06 | positive, 10 ns at tt | yes |
| hd_nov | ff_cold_dvdd_low | gap_rise_ns | 11.06 | positive, 10 ns at tt | yes |
| hd_nov | ff_cold_dvdd_low | phi1_width_ns | 314.6 |  |  |
| hd_nov | ss_passive_low | gap_fall_ns | 10.88 | positive, 10 ns at tt | yes |
| hd_nov | ss_passive_low | gap_rise_ns | 10.88 | positive, 10 ns at tt | yes |
| hd_nov | ss_passive_low | phi1_width_ns | 314.7 |  |  |
| hd_nov | ff_passive_high | gap_fall_ns | 10.34 | positive, 10 ns at tt | yes |
| hd_nov | ff_passive_high | gap_rise_ns | 10.34 | positive, 10 ns at tt | yes |
| hd_nov | ff_passive_high | phi1_width_ns | 315.3 |  |  |
| hd_nov | ss_passive_low_1v65 | gap_fall_ns | 14.44 | positive, 10 ns at tt | yes |
| hd_nov | ss_passive_low_1v65 | gap_rise_ns | 14.44 | positive, 10 ns at tt | yes |
| hd_nov | ss_passive_low_1v65 | phi1_width_ns | 311.2 |  |  |
| hd_nov | ff_passive_high_1v65 | gap_fall_ns | 13.47 | positive, 10 ns at tt | yes |
| hd_nov | ff_passive_high_1v65 | gap_rise_ns | 13.47 | positive, 10 ns at tt | yes |
| hd_nov | ff_passive_high_1v65 | phi1_width_ns | 312.1 |  |  |
| hd_nov | tt | gap_fall_ns | 10.43 | positive, 10 ns at tt | yes |
| hd_nov | tt | gap_rise_ns | 10.43 | positive, 10 ns at tt | yes |
| hd_nov | tt | phi1_width_ns | 315.2 |  |  |
| hd_nov | ss_hot | gap_fall_ns | 18.15 | positive, 10 ns at tt | yes |
| hd_nov | ss_hot | gap_rise_ns | 18.15 | positive, 10 ns at tt | yes |
| hd_nov | ss_hot | phi1_width_ns | 307.5 |  |  |
| hd_nov | ff_cold | gap_fall_ns | 6.444 | positive, 10 ns at tt | yes |
| hd_nov | ff_cold | gap_rise_ns | 6.443 | positive, 10 ns at tt | yes |
| hd_nov | ff_cold | phi1_width_ns | 319.2 |  |  |

### hd_pump (pump bench)

| Block | Crossing | Figure | Value | Budget | Met |
| --- | --- | --- | --- | --- | --- |
| hd_pump | slow_cold | rout_ohm | 1.425 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | slow_cold | vneg_v | 1.556 |  |  |
| hd_pump | slow_cold | iload_ma | 66.2 |  |  |
| hd_pump | slow_cold | vneg_drift_mv | 1.173 |  |  |
| hd_pump | slow_cold | cfn_margin_v | -0.1599 | at least -0.3 V | yes |
| hd_pump | slow_cold | idle_mw | 3.802 |  |  |
| hd_pump | slow_cold | idle_core_mw | 0.001784 |  |  |
| hd_pump | slow_cold | idle_hold_correction_mw | 0.1358 |  |  |
| hd_pump | fast_hot_low | rout_ohm | 1.522 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | fast_hot_low | vneg_v | 1.55 |  |  |
| hd_pump | fast_hot_low | iload_ma | 65.94 |  |  |
| hd_pump | fast_hot_low | vneg_drift_mv | 0.64 |  |  |
| hd_pump | fast_hot_low | cfn_margin_v | -0.0983 | at least -0.3 V | yes |
| hd_pump | fast_hot_low | idle_mw | 4.039 |  |  |
| hd_pump | fast_hot_low | idle_core_mw | 0.002071 |  |  |
| hd_pump | fast_hot_low | idle_hold_correction_mw | 0.0731 |  |  |
| hd_pump | pvdd_low | rout_ohm | 1.449 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | pvdd_low | vneg_v | 1.554 |  |  |
| hd_pump | pvdd_low | iload_ma | 66.14 |  |  |
| hd_pump | pvdd_low | vneg_drift_mv | 1.03 |  |  |
| hd_pump | pvdd_low | cfn_margin_v | -0.1316 | at least -0.3 V | yes |
| hd_pump | pvdd_low | idle_mw | 3.919 |  |  |
| hd_pump | pvdd_low | idle_core_mw | 0.002525 |  |  |
| hd_pump | pvdd_low | idle_hold_correction_mw | 0.1072 |  |  |
| hd_pump | dvdd_low | rout_ohm | 1.358 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | dvdd_low | vneg_v | 1.86 |  |  |
| hd_pump | dvdd_low | iload_ma | 66.32 |  |  |
| hd_pump | dvdd_low | vneg_drift_mv | 1.457 |  |  |
| hd_pump | dvdd_low | cfn_margin_v | -0.1433 | at least -0.3 V | yes |
| hd_pump | dvdd_low | idle_mw | 5.515 |  |  |
| hd_pump | dvdd_low | idle_core_mw | 0.001689 |  |  |
| hd_pump | dvdd_low | idle_hold_correction_mw | 0.09217 |  |  |
| hd_pump | ss_hot_pvdd_low | rout_ohm | 1.633 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ss_hot_pvdd_low | vneg_v | 1.543 |  |  |
| hd_pump | ss_hot_pvdd_low | iload_ma | 65.65 |  |  |
| hd_pump | ss_hot_pvdd_low | vneg_drift_mv | 0.058 |  |  |
| hd_pump | ss_hot_pvdd_low | cfn_margin_v | -0.1032 | at least -0.3 V | yes |
| hd_pump | ss_hot_pvdd_low | idle_mw | 3.89 |  |  |
| hd_pump | ss_hot_pvdd_low | idle_core_mw | 0.002863 |  |  |
| hd_pump | ss_hot_pvdd_low | idle_hold_correction_mw | 0.06196 |  |  |
| hd_pump | ss_hot_dvdd_low | rout_ohm | 1.517 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ss_hot_dvdd_low | vneg_v | 1.85 |  |  |
| hd_pump | ss_hot_dvdd_low | iload_ma | 65.96 |  |  |
| hd_pump | ss_hot_dvdd_low | vneg_drift_mv | 0.686 |  |  |
| hd_pump | ss_hot_dvdd_low | cfn_margin_v | -0.124 | at least -0.3 V | yes |
| hd_pump | ss_hot_dvdd_low | idle_mw | 5.508 |  |  |
| hd_pump | ss_hot_dvdd_low | idle_core_mw | 0.0019 |  |  |
| hd_pump | ss_hot_dvdd_low | idle_hold_correction_mw | 0.03374 |  |  |
| hd_pump | ff_cold_pvdd_low | rout_ohm | 1.309 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ff_cold_pvdd_low | vneg_v | 1.563 |  |  |
| hd_pump | ff_cold_pvdd_low | iload_ma | 66.51 |  |  |
| hd_pump | ff_cold_pvdd_low | vneg_drift_mv | 1.596 |  |  |
| hd_pump | ff_cold_pvdd_low | cfn_margin_v | -0.1618 | at least -0.3 V | yes |
| hd_pump | ff_cold_pvdd_low | idle_mw | 3.941 |  |  |
| hd_pump | ff_cold_pvdd_low | idle_core_mw | 0.002367 |  |  |
| hd_pump | ff_cold_pvdd_low | idle_hold_correction_mw | 0.1567 |  |  |
| hd_pump | ff_cold_dvdd_low | rout_ohm | 1.24 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ff_cold_dvdd_low | vneg_v | 1.867 |  |  |
| hd_pump | ff_cold_dvdd_low | iload_ma | 66.59 |  |  |
| hd_pump | ff_cold_dvdd_low | vneg_drift_mv | 1.805 |  |  |
| hd_pump | ff_cold_dvdd_low | cfn_margin_v | -0.1538 | at least -0.3 V | yes |
| hd_pump | ff_cold_dvdd_low | idle_mw | 5.522 |  |  |
| hd_pump | ff_cold_dvdd_low | idle_core_mw | 0.001521 |  |  |
| hd_pump | ff_cold_dvdd_low | idle_hold_correction_mw | 0.1457 |  |  |
| hd_pump | ss_passive_low | rout_ohm | 1.43 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ss_passive_low | vneg_v | 1.705 |  |  |
| hd_pump | ss_passive_low | iload_ma | 66.17 |  |  |
| hd_pump | ss_passive_low | vneg_drift_mv | 1.133 |  |  |
| hd_pump | ss_passive_low | cfn_margin_v | -0.1437 | at least -0.3 V | yes |
| hd_pump | ss_passive_low | idle_mw | 4.608 |  |  |
| hd_pump | ss_passive_low | idle_core_mw | 0.001829 |  |  |
| hd_pump | ss_passive_low | idle_hold_correction_mw | 0.0828 |  |  |
| hd_pump | ff_passive_high | rout_ohm | 1.356 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ff_passive_high | vneg_v | 1.71 |  |  |
| hd_pump | ff_passive_high | iload_ma | 66.35 |  |  |
| hd_pump | ff_passive_high | vneg_drift_mv | 1.439 |  |  |
| hd_pump | ff_passive_high | cfn_margin_v | -0.1357 | at least -0.3 V | yes |
| hd_pump | ff_passive_high | idle_mw | 4.751 |  |  |
| hd_pump | ff_passive_high | idle_core_mw | 0.002497 |  |  |
| hd_pump | ff_passive_high | idle_hold_correction_mw | 0.1071 |  |  |
| hd_pump | ss_passive_low_1v65 | rout_ohm | 1.509 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ss_passive_low_1v65 | vneg_v | 1.55 |  |  |
| hd_pump | ss_passive_low_1v65 | iload_ma | 65.98 |  |  |
| hd_pump | ss_passive_low_1v65 | vneg_drift_mv | 0.729 |  |  |
| hd_pump | ss_passive_low_1v65 | cfn_margin_v | -0.1315 | at least -0.3 V | yes |
| hd_pump | ss_passive_low_1v65 | idle_mw | 3.845 |  |  |
| hd_pump | ss_passive_low_1v65 | idle_core_mw | 0.001508 |  |  |
| hd_pump | ss_passive_low_1v65 | idle_hold_correction_mw | 0.1121 |  |  |
| hd_pump | ff_passive_high_1v65 | rout_ohm | 1.42 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ff_passive_high_1v65 | vneg_v | 1.556 |  |  |
| hd_pump | ff_passive_high_1v65 | iload_ma | 66.21 |  |  |
| hd_pump | ff_passive_high_1v65 | vneg_drift_mv | 1.185 |  |  |
| hd_pump | ff_passive_high_1v65 | cfn_margin_v | -0.1336 | at least -0.3 V | yes |
| hd_pump | ff_passive_high_1v65 | idle_mw | 3.982 |  |  |
| hd_pump | ff_passive_high_1v65 | idle_core_mw | 0.001997 |  |  |
| hd_pump | ff_passive_high_1v65 | idle_hold_correction_mw | 0.09887 |  |  |
| hd_pump | tt | rout_ohm | 1.391 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | tt | vneg_v | 1.708 |  |  |
| hd_pump | tt | iload_ma | 66.26 |  |  |
| hd_pump | tt | vneg_drift_mv | 1.303 |  |  |
| hd_pump | tt | cfn_margin_v | -0.1445 | at least -0.3 V | yes |
| hd_pump | tt | idle_mw | 4.688 |  |  |
| hd_pump | tt | idle_core_mw | 0.002074 |  |  |
| hd_pump | tt | idle_hold_correction_mw | 0.09495 |  |  |
| hd_pump | ss_hot | rout_ohm | 1.653 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ss_hot | vneg_v | 1.542 |  |  |
| hd_pump | ss_hot | iload_ma | 65.6 |  |  |
| hd_pump | ss_hot | vneg_drift_mv | 0.199 |  |  |
| hd_pump | ss_hot | cfn_margin_v | -0.1025 | at least -0.3 V | yes |
| hd_pump | ss_hot | idle_mw | 3.898 |  |  |
| hd_pump | ss_hot | idle_core_mw | 0.00191 |  |  |
| hd_pump | ss_hot | idle_hold_correction_mw | 0.09469 |  |  |
| hd_pump | ff_cold | rout_ohm | 1.228 | at most 1.8 ohm at 66 mA | yes |
| hd_pump | ff_cold | vneg_v | 1.868 |  |  |
| hd_pump | ff_cold | iload_ma | 66.61 |  |  |
| hd_pump | ff_cold | vneg_drift_mv | 1.824 |  |  |
| hd_pump | ff_cold | cfn_margin_v | -0.156 | at least -0.3 V | yes |
| hd_pump | ff_cold | idle_mw | 5.54 |  |  |
| hd_pump | ff_cold | idle_core_mw | 0.002359 |  |  |
| hd_pump | ff_cold | idle_hold_correction_mw | 0.1622 |  |  |

### hd_pump start-up (pump_start bench)

| Block | Crossing | Figure | Value | Budget | Met |
| --- | --- | --- | --- | --- | --- |
| hd_pump start-up | slow_cold | t90_us | 84.99 |  |  |
| hd_pump start-up | slow_cold | peak_ma | 304.8 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | slow_cold | peak_small_ma | 304.8 |  |  |
| hd_pump start-up | slow_cold | peak_quarter_ma | 277.6 |  |  |
| hd_pump start-up | slow_cold | peak_full_ma | 184 |  |  |
| hd_pump start-up | slow_cold | cfn_margin_v | -0.1946 | at least -0.3 V | yes |
| hd_pump start-up | slow_cold | vneg_small_end_v | 1.396 |  |  |
| hd_pump start-up | slow_cold | headroom_at_full_v | 0.06562 |  |  |
| hd_pump start-up | slow_cold | vneg_final_v | 1.636 |  |  |
| hd_pump start-up | fast_hot_low | t90_us | 80.44 |  |  |
| hd_pump start-up | fast_hot_low | peak_ma | 253.2 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | fast_hot_low | peak_small_ma | 253.2 |  |  |
| hd_pump start-up | fast_hot_low | peak_quarter_ma | 214.4 |  |  |
| hd_pump start-up | fast_hot_low | peak_full_ma | 219.6 |  |  |
| hd_pump start-up | fast_hot_low | cfn_margin_v | -0.1621 | at least -0.3 V | yes |
| hd_pump start-up | fast_hot_low | vneg_small_end_v | 1.46 |  |  |
| hd_pump start-up | fast_hot_low | headroom_at_full_v | 0.05837 |  |  |
| hd_pump start-up | fast_hot_low | vneg_final_v | 1.635 |  |  |
| hd_pump start-up | pvdd_low | t90_us | 82.39 |  |  |
| hd_pump start-up | pvdd_low | peak_ma | 253.9 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | pvdd_low | peak_small_ma | 253.9 |  |  |
| hd_pump start-up | pvdd_low | peak_quarter_ma | 203.9 |  |  |
| hd_pump start-up | pvdd_low | peak_full_ma | 171.6 |  |  |
| hd_pump start-up | pvdd_low | cfn_margin_v | -0.1776 | at least -0.3 V | yes |
| hd_pump start-up | pvdd_low | vneg_small_end_v | 1.451 |  |  |
| hd_pump start-up | pvdd_low | headroom_at_full_v | 0.05546 |  |  |
| hd_pump start-up | pvdd_low | vneg_final_v | 1.637 |  |  |
| hd_pump start-up | dvdd_low | t90_us | 64.17 |  |  |
| hd_pump start-up | dvdd_low | peak_ma | 367.8 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | dvdd_low | peak_small_ma | 367.8 |  |  |
| hd_pump start-up | dvdd_low | peak_quarter_ma | 148.6 |  |  |
| hd_pump start-up | dvdd_low | peak_full_ma | 218.4 |  |  |
| hd_pump start-up | dvdd_low | cfn_margin_v | -0.2003 | at least -0.3 V | yes |
| hd_pump start-up | dvdd_low | vneg_small_end_v | 1.848 |  |  |
| hd_pump start-up | dvdd_low | headroom_at_full_v | 0.02965 |  |  |
| hd_pump start-up | dvdd_low | vneg_final_v | 1.94 |  |  |
| hd_pump start-up | ss_hot_pvdd_low | t90_us | 87.6 |  |  |
| hd_pump start-up | ss_hot_pvdd_low | peak_ma | 301.7 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | ss_hot_pvdd_low | peak_small_ma | 224.6 |  |  |
| hd_pump start-up | ss_hot_pvdd_low | peak_quarter_ma | 301.7 |  |  |
| hd_pump start-up | ss_hot_pvdd_low | peak_full_ma | 209.6 |  |  |
| hd_pump start-up | ss_hot_pvdd_low | cfn_margin_v | -0.1571 | at least -0.3 V | yes |
| hd_pump start-up | ss_hot_pvdd_low | vneg_small_end_v | 1.31 |  |  |
| hd_pump start-up | ss_hot_pvdd_low | headroom_at_full_v | 0.112 |  |  |
| hd_pump start-up | ss_hot_pvdd_low | vneg_final_v | 1.627 |  |  |
| hd_pump start-up | ss_hot_dvdd_low | t90_us | 75.89 |  |  |
| hd_pump start-up | ss_hot_dvdd_low | peak_ma | 374 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | ss_hot_dvdd_low | peak_small_ma | 374 |  |  |
| hd_pump start-up | ss_hot_dvdd_low | peak_quarter_ma | 198.4 |  |  |
| hd_pump start-up | ss_hot_dvdd_low | peak_full_ma | 203.7 |  |  |
| hd_pump start-up | ss_hot_dvdd_low | cfn_margin_v | -0.1844 | at least -0.3 V | yes |
| hd_pump start-up | ss_hot_dvdd_low | vneg_small_end_v | 1.755 |  |  |
| hd_pump start-up | ss_hot_dvdd_low | headroom_at_full_v | 0.05917 |  |  |
| hd_pump start-up | ss_hot_dvdd_low | vneg_final_v | 1.935 |  |  |
| hd_pump start-up | ff_cold_pvdd_low | t90_us | 68.07 |  |  |
| hd_pump start-up | ff_cold_pvdd_low | peak_ma | 285.9 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | ff_cold_pvdd_low | peak_small_ma | 285.9 |  |  |
| hd_pump start-up | ff_cold_pvdd_low | peak_quarter_ma | 134.7 |  |  |
| hd_pump start-up | ff_cold_pvdd_low | peak_full_ma | 170.9 |  |  |
| hd_pump start-up | ff_cold_pvdd_low | cfn_margin_v | -0.1999 | at least -0.3 V | yes |
| hd_pump start-up | ff_cold_pvdd_low | vneg_small_end_v | 1.546 |  |  |
| hd_pump start-up | ff_cold_pvdd_low | headroom_at_full_v | 0.02738 |  |  |
| hd_pump start-up | ff_cold_pvdd_low | vneg_final_v | 1.641 |  |  |
| hd_pump start-up | ff_cold_dvdd_low | t90_us | 54.4 |  |  |
| hd_pump start-up | ff_cold_dvdd_low | peak_ma | 418.2 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | ff_cold_dvdd_low | peak_small_ma | 418.2 |  |  |
| hd_pump start-up | ff_cold_dvdd_low | peak_quarter_ma | 219.7 |  |  |
| hd_pump start-up | ff_cold_dvdd_low | peak_full_ma | 282.6 |  |  |
| hd_pump start-up | ff_cold_dvdd_low | cfn_margin_v | -0.1878 | at least -0.3 V | yes |
| hd_pump start-up | ff_cold_dvdd_low | vneg_small_end_v | 1.896 |  |  |
| hd_pump start-up | ff_cold_dvdd_low | headroom_at_full_v | 0.01725 |  |  |
| hd_pump start-up | ff_cold_dvdd_low | vneg_final_v | 1.942 |  |  |
| hd_pump start-up | ss_passive_low | t90_us | 77.84 |  |  |
| hd_pump start-up | ss_passive_low | peak_ma | 293.7 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | ss_passive_low | peak_small_ma | 293.7 |  |  |
| hd_pump start-up | ss_passive_low | peak_quarter_ma | 219.2 |  |  |
| hd_pump start-up | ss_passive_low | peak_full_ma | 219.1 |  |  |
| hd_pump start-up | ss_passive_low | cfn_margin_v | -0.1843 | at least -0.3 V | yes |
| hd_pump start-up | ss_passive_low | vneg_small_end_v | 1.621 |  |  |
| hd_pump start-up | ss_passive_low | headroom_at_full_v | 0.04955 |  |  |
| hd_pump start-up | ss_passive_low | vneg_final_v | 1.787 |  |  |
| hd_pump start-up | ff_passive_high | t90_us | 66.12 |  |  |
| hd_pump start-up | ff_passive_high | peak_ma | 314.8 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | ff_passive_high | peak_small_ma | 314.8 |  |  |
| hd_pump start-up | ff_passive_high | peak_quarter_ma | 229.8 |  |  |
| hd_pump start-up | ff_passive_high | peak_full_ma | 233.3 |  |  |
| hd_pump start-up | ff_passive_high | cfn_margin_v | -0.1455 | at least -0.3 V | yes |
| hd_pump start-up | ff_passive_high | vneg_small_end_v | 1.699 |  |  |
| hd_pump start-up | ff_passive_high | headroom_at_full_v | 0.02924 |  |  |
| hd_pump start-up | ff_passive_high | vneg_final_v | 1.79 |  |  |
| hd_pump start-up | ss_passive_low_1v65 | (all) | no figures: not run | | no |
| hd_pump start-up | ff_passive_high_1v65 | (all) | no figures: not run | | no |
| hd_pump start-up | tt | t90_us | 71.98 |  |  |
| hd_pump start-up | tt | peak_ma | 304.4 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | tt | peak_small_ma | 304.4 |  |  |
| hd_pump start-up | tt | peak_quarter_ma | 230.1 |  |  |
| hd_pump start-up | tt | peak_full_ma | 233.6 |  |  |
| hd_pump start-up | tt | cfn_margin_v | -0.1675 | at least -0.3 V | yes |
| hd_pump start-up | tt | vneg_small_end_v | 1.667 |  |  |
| hd_pump start-up | tt | headroom_at_full_v | 0.03721 |  |  |
| hd_pump start-up | tt | vneg_final_v | 1.789 |  |  |
| hd_pump start-up | ss_hot | t90_us | 87.61 |  |  |
| hd_pump start-up | ss_hot | peak_ma | 309.3 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | ss_hot | peak_small_ma | 262.9 |  |  |
| hd_pump start-up | ss_hot | peak_quarter_ma | 309.3 |  |  |
| hd_pump start-up | ss_hot | peak_full_ma | 221.8 |  |  |
| hd_pump start-up | ss_hot | cfn_margin_v | -0.1568 | at least -0.3 V | yes |
| hd_pump start-up | ss_hot | vneg_small_end_v | 1.295 |  |  |
| hd_pump start-up | ss_hot | headroom_at_full_v | 0.1193 |  |  |
| hd_pump start-up | ss_hot | vneg_final_v | 1.626 |  |  |
| hd_pump start-up | ff_cold | t90_us | 52.44 |  |  |
| hd_pump start-up | ff_cold | peak_ma | 474.4 | near 0.5 A, at most 500 mA | yes |
| hd_pump start-up | ff_cold | peak_small_ma | 474.4 |  |  |
| hd_pump start-up | ff_cold | peak_quarter_ma | 167.1 |  |  |
| hd_pump start-up | ff_cold | peak_full_ma | 263.8 |  |  |
| hd_pump start-up | ff_cold | cfn_margin_v | -0.1873 | at least -0.3 V | yes |
| hd_pump start-up | ff_cold | vneg_small_end_v | 1.898 |  |  |
| hd_pump start-up | ff_cold | headroom_at_full_v | 0.01653 |  |  |
| hd_pump start-up | ff_cold | vneg_final_v | 1.942 |  |  |

### hd_pdet (pdet bench)

| Block | Crossing | Figure | Value | Budget | Met |
| --- | --- | --- | --- | --- | --- |
| hd_pdet | slow_cold | trip_up_v | 1.035 | well below 1.65 V | yes |
| hd_pdet | slow_cold | trip_down_v | 0.9742 |  |  |
| hd_pdet | slow_cold | hysteresis_v | 0.06065 | positive | yes |
| hd_pdet | slow_cold | delay_ns | 9.99 |  |  |
| hd_pdet | slow_cold | idvdd_on_ua | 0.6747 | a few uA |  |
| hd_pdet | slow_cold | idvdd_off_ua | 9.547e-06 |  |  |
| hd_pdet | slow_cold | ok_low_max_v | 2.796e-09 |  |  |
| hd_pdet | fast_hot_low | trip_up_v | 0.8971 | well below 1.65 V | yes |
| hd_pdet | fast_hot_low | trip_down_v | 0.8163 |  |  |
| hd_pdet | fast_hot_low | hysteresis_v | 0.08074 | positive | yes |
| hd_pdet | fast_hot_low | delay_ns | 8.43 |  |  |
| hd_pdet | fast_hot_low | idvdd_on_ua | 0.9025 | a few uA |  |
| hd_pdet | fast_hot_low | idvdd_off_ua | 0.0028 |  |  |
| hd_pdet | fast_hot_low | ok_low_max_v | 3.064e-06 |  |  |
| hd_pdet | pvdd_low | trip_up_v | 1.046 | well below 1.65 V | yes |
| hd_pdet | pvdd_low | trip_down_v | 0.9599 |  |  |
| hd_pdet | pvdd_low | hysteresis_v | 0.08563 | positive | yes |
| hd_pdet | pvdd_low | delay_ns | 9.43 |  |  |
| hd_pdet | pvdd_low | idvdd_on_ua | 1.515 | a few uA |  |
| hd_pdet | pvdd_low | idvdd_off_ua | 3.193e-05 |  |  |
| hd_pdet | pvdd_low | ok_low_max_v | 1.92e-08 |  |  |
| hd_pdet | dvdd_low | trip_up_v | 0.9689 | well below 1.65 V | yes |
| hd_pdet | dvdd_low | trip_down_v | 0.8985 |  |  |
| hd_pdet | dvdd_low | hysteresis_v | 0.07041 | positive | yes |
| hd_pdet | dvdd_low | delay_ns | 8.52 |  |  |
| hd_pdet | dvdd_low | idvdd_on_ua | 0.7693 | a few uA |  |
| hd_pdet | dvdd_low | idvdd_off_ua | 2.094e-05 |  |  |
| hd_pdet | dvdd_low | ok_low_max_v | 1.51e-08 |  |  |
| hd_pdet | ss_hot_pvdd_low | trip_up_v | 1.023 | well below 1.65 V | yes |
| hd_pdet | ss_hot_pvdd_low | trip_down_v | 0.9286 |  |  |
| hd_pdet | ss_hot_pvdd_low | hysteresis_v | 0.09433 | positive | yes |
| hd_pdet | ss_hot_pvdd_low | delay_ns | 10.21 |  |  |
| hd_pdet | ss_hot_pvdd_low | idvdd_on_ua | 1.274 | a few uA |  |
| hd_pdet | ss_hot_pvdd_low | idvdd_off_ua | 8.296e-05 |  |  |
| hd_pdet | ss_hot_pvdd_low | ok_low_max_v | 9.028e-08 |  |  |
| hd_pdet | ss_hot_dvdd_low | trip_up_v | 0.944 | well below 1.65 V | yes |
| hd_pdet | ss_hot_dvdd_low | trip_down_v | 0.8642 |  |  |
| hd_pdet | ss_hot_dvdd_low | hysteresis_v | 0.07978 | positive | yes |
| hd_pdet | ss_hot_dvdd_low | delay_ns | 8.96 |  |  |
| hd_pdet | ss_hot_dvdd_low | idvdd_on_ua | 0.6782 | a few uA |  |
| hd_pdet | ss_hot_dvdd_low | idvdd_off_ua | 6.35e-05 |  |  |
| hd_pdet | ss_hot_dvdd_low | ok_low_max_v | 8.283e-08 |  |  |
| hd_pdet | ff_cold_pvdd_low | trip_up_v | 1.054 | well below 1.65 V | yes |
| hd_pdet | ff_cold_pvdd_low | trip_down_v | 0.9762 |  |  |
| hd_pdet | ff_cold_pvdd_low | hysteresis_v | 0.07791 | positive | yes |
| hd_pdet | ff_cold_pvdd_low | delay_ns | 8.34 |  |  |
| hd_pdet | ff_cold_pvdd_low | idvdd_on_ua | 1.764 | a few uA |  |
| hd_pdet | ff_cold_pvdd_low | idvdd_off_ua | 2.212e-05 |  |  |
| hd_pdet | ff_cold_pvdd_low | ok_low_max_v | 7.174e-09 |  |  |
| hd_pdet | ff_cold_dvdd_low | trip_up_v | 0.9797 | well below 1.65 V | yes |
| hd_pdet | ff_cold_dvdd_low | trip_down_v | 0.9174 |  |  |
| hd_pdet | ff_cold_dvdd_low | hysteresis_v | 0.06221 | positive | yes |
| hd_pdet | ff_cold_dvdd_low | delay_ns | 8.13 |  |  |
| hd_pdet | ff_cold_dvdd_low | idvdd_on_ua | 0.8522 | a few uA |  |
| hd_pdet | ff_cold_dvdd_low | idvdd_off_ua | 1.349e-05 |  |  |
| hd_pdet | ff_cold_dvdd_low | ok_low_max_v | 4.895e-09 |  |  |
| hd_pdet | ss_passive_low | trip_up_v | 1.032 | well below 1.65 V | yes |
| hd_pdet | ss_passive_low | trip_down_v | 0.9557 |  |  |
| hd_pdet | ss_passive_low | hysteresis_v | 0.07619 | positive | yes |
| hd_pdet | ss_passive_low | delay_ns | 8.81 |  |  |
| hd_pdet | ss_passive_low | idvdd_on_ua | 0.9716 | a few uA |  |
| hd_pdet | ss_passive_low | idvdd_off_ua | 1.35e-05 |  |  |
| hd_pdet | ss_passive_low | ok_low_max_v | 5.775e-09 |  |  |
| hd_pdet | ff_passive_high | trip_up_v | 0.9817 | well below 1.65 V | yes |
| hd_pdet | ff_passive_high | trip_down_v | 0.9033 |  |  |
| hd_pdet | ff_passive_high | hysteresis_v | 0.07839 | positive | yes |
| hd_pdet | ff_passive_high | delay_ns | 8.35 |  |  |
| hd_pdet | ff_passive_high | idvdd_on_ua | 1.249 | a few uA |  |
| hd_pdet | ff_passive_high | idvdd_off_ua | 0.0001837 |  |  |
| hd_pdet | ff_passive_high | ok_low_max_v | 1.526e-07 |  |  |
| hd_pdet | ss_passive_low_1v65 | trip_up_v | 0.9935 | well below 1.65 V | yes |
| hd_pdet | ss_passive_low_1v65 | trip_down_v | 0.9248 |  |  |
| hd_pdet | ss_passive_low_1v65 | hysteresis_v | 0.06866 | positive | yes |
| hd_pdet | ss_passive_low_1v65 | delay_ns | 9.9 |  |  |
| hd_pdet | ss_passive_low_1v65 | idvdd_on_ua | 0.6692 | a few uA |  |
| hd_pdet | ss_passive_low_1v65 | idvdd_off_ua | 1.03e-05 |  |  |
| hd_pdet | ss_passive_low_1v65 | ok_low_max_v | 4.144e-09 |  |  |
| hd_pdet | ff_passive_high_1v65 | trip_up_v | 0.9423 | well below 1.65 V | yes |
| hd_pdet | ff_passive_high_1v65 | trip_down_v | 0.8722 |  |  |
| hd_pdet | ff_passive_high_1v65 | hysteresis_v | 0.07003 | positive | yes |
| hd_pdet | ff_passive_high_1v65 | delay_ns | 8.44 |  |  |
| hd_pdet | ff_passive_high_1v65 | idvdd_on_ua | 0.8708 | a few uA |  |
| hd_pdet | ff_passive_high_1v65 | idvdd_off_ua | 0.0001534 |  |  |
| hd_pdet | ff_passive_high_1v65 | ok_low_max_v | 1.386e-07 |  |  |
| hd_pdet | tt | trip_up_v | 1.007 | well below 1.65 V | yes |
| hd_pdet | tt | trip_down_v | 0.9299 |  |  |
| hd_pdet | tt | hysteresis_v | 0.0773 | positive | yes |
| hd_pdet | tt | delay_ns | 8.47 |  |  |
| hd_pdet | tt | idvdd_on_ua | 1.109 | a few uA |  |
| hd_pdet | tt | idvdd_off_ua | 2.517e-05 |  |  |
| hd_pdet | tt | ok_low_max_v | 1.668e-08 |  |  |
| hd_pdet | ss_hot | trip_up_v | 0.9434 | well below 1.65 V | yes |
| hd_pdet | ss_hot | trip_down_v | 0.8648 |  |  |
| hd_pdet | ss_hot | hysteresis_v | 0.07861 | positive | yes |
| hd_pdet | ss_hot | delay_ns | 9.74 |  |  |
| hd_pdet | ss_hot | idvdd_on_ua | 0.6782 | a few uA |  |
| hd_pdet | ss_hot | idvdd_off_ua | 6.349e-05 |  |  |
| hd_pdet | ss_hot | ok_low_max_v | 8.283e-08 |  |  |
| hd_pdet | ff_cold | trip_up_v | 1.054 | well below 1.65 V | yes |
| hd_pdet | ff_cold | trip_down_v | 0.9759 |  |  |
| hd_pdet | ff_cold | hysteresis_v | 0.0786 | positive | yes |
| hd_pdet | ff_cold | delay_ns | 8.08 |  |  |
| hd_pdet | ff_cold | idvdd_on_ua | 1.765 | a few uA |  |
| hd_pdet | ff_cold | idvdd_off_ua | 2.22e-05 |  |  |
| hd_pdet | ff_cold | ok_low_max_v | 7.243e-09 |  |  |

### hd_pump DVDD hold (hold bench)

| Block | Crossing | Figure | Value | Budget | Met |
| --- | --- | --- | --- | --- | --- |
| hd_pump DVDD hold | slow_cold | release_v | 1.27 | well below 1.65 V | yes |
| hd_pump DVDD hold | slow_cold | flip_v | 1.117 |  |  |
| hd_pump DVDD hold | slow_cold | again_v | 1.192 |  |  |
| hd_pump DVDD hold | slow_cold | margin_v | 0.1525 | at least 0.1 V | yes |
| hd_pump DVDD hold | slow_cold | pvdd_ua | 10.55 | tens of uA |  |
| hd_pump DVDD hold | fast_hot_low | release_v | 1.224 | well below 1.65 V | yes |
| hd_pump DVDD hold | fast_hot_low | flip_v | 0.9393 |  |  |
| hd_pump DVDD hold | fast_hot_low | again_v | 1.147 |  |  |
| hd_pump DVDD hold | fast_hot_low | margin_v | 0.285 | at least 0.1 V | yes |
| hd_pump DVDD hold | fast_hot_low | pvdd_ua | 18.23 | tens of uA |  |
| hd_pump DVDD hold | pvdd_low | release_v | 1.243 | well below 1.65 V | yes |
| hd_pump DVDD hold | pvdd_low | flip_v | 1.045 |  |  |
| hd_pump DVDD hold | pvdd_low | again_v | 1.171 |  |  |
| hd_pump DVDD hold | pvdd_low | margin_v | 0.1977 | at least 0.1 V | yes |
| hd_pump DVDD hold | pvdd_low | pvdd_ua | 14.22 | tens of uA |  |
| hd_pump DVDD hold | dvdd_low | release_v | 1.408 | well below 1.65 V | yes |
| hd_pump DVDD hold | dvdd_low | flip_v | 1.107 |  |  |
| hd_pump DVDD hold | dvdd_low | again_v | 1.313 |  |  |
| hd_pump DVDD hold | dvdd_low | margin_v | 0.302 | at least 0.1 V | yes |
| hd_pump DVDD hold | dvdd_low | pvdd_ua | 23.46 | tens of uA |  |
| hd_pump DVDD hold | ss_hot_pvdd_low | release_v | 1.294 | well below 1.65 V | yes |
| hd_pump DVDD hold | ss_hot_pvdd_low | flip_v | 1.044 |  |  |
| hd_pump DVDD hold | ss_hot_pvdd_low | again_v | 1.211 |  |  |
| hd_pump DVDD hold | ss_hot_pvdd_low | margin_v | 0.2503 | at least 0.1 V | yes |
| hd_pump DVDD hold | ss_hot_pvdd_low | pvdd_ua | 11.66 | tens of uA |  |
| hd_pump DVDD hold | ss_hot_dvdd_low | release_v | 1.467 | well below 1.65 V | yes |
| hd_pump DVDD hold | ss_hot_dvdd_low | flip_v | 1.101 |  |  |
| hd_pump DVDD hold | ss_hot_dvdd_low | again_v | 1.361 |  |  |
| hd_pump DVDD hold | ss_hot_dvdd_low | margin_v | 0.3662 | at least 0.1 V | yes |
| hd_pump DVDD hold | ss_hot_dvdd_low | pvdd_ua | 18.84 | tens of uA |  |
| hd_pump DVDD hold | ff_cold_pvdd_low | release_v | 1.2 | well below 1.65 V | yes |
| hd_pump DVDD hold | ff_cold_pvdd_low | flip_v | 1.033 |  |  |
| hd_pump DVDD hold | ff_cold_pvdd_low | again_v | 1.136 |  |  |
| hd_pump DVDD hold | ff_cold_pvdd_low | margin_v | 0.1666 | at least 0.1 V | yes |
| hd_pump DVDD hold | ff_cold_pvdd_low | pvdd_ua | 17.78 | tens of uA |  |
| hd_pump DVDD hold | ff_cold_dvdd_low | release_v | 1.365 | well below 1.65 V | yes |
| hd_pump DVDD hold | ff_cold_dvdd_low | flip_v | 1.099 |  |  |
| hd_pump DVDD hold | ff_cold_dvdd_low | again_v | 1.274 |  |  |
| hd_pump DVDD hold | ff_cold_dvdd_low | margin_v | 0.266 | at least 0.1 V | yes |
| hd_pump DVDD hold | ff_cold_dvdd_low | pvdd_ua | 29.49 | tens of uA |  |
| hd_pump DVDD hold | ss_cold_dvdd_low | release_v | 1.426 | well below 1.65 V | yes |
| hd_pump DVDD hold | ss_cold_dvdd_low | flip_v | 1.192 |  |  |
| hd_pump DVDD hold | ss_cold_dvdd_low | again_v | 1.336 |  |  |
| hd_pump DVDD hold | ss_cold_dvdd_low | margin_v | 0.2345 | at least 0.1 V | yes |
| hd_pump DVDD hold | ss_cold_dvdd_low | pvdd_ua | 19.5 | tens of uA |  |
| hd_pump DVDD hold | ss_passive_low | release_v | 1.357 | well below 1.65 V | yes |
| hd_pump DVDD hold | ss_passive_low | flip_v | 1.124 |  |  |
| hd_pump DVDD hold | ss_passive_low | again_v | 1.273 |  |  |
| hd_pump DVDD hold | ss_passive_low | margin_v | 0.2328 | at least 0.1 V | yes |
| hd_pump DVDD hold | ss_passive_low | pvdd_ua | 14.94 | tens of uA |  |
| hd_pump DVDD hold | ff_passive_high | release_v | 1.291 | well below 1.65 V | yes |
| hd_pump DVDD hold | ff_passive_high | flip_v | 1.028 |  |  |
| hd_pump DVDD hold | ff_passive_high | again_v | 1.21 |  |  |
| hd_pump DVDD hold | ff_passive_high | margin_v | 0.263 | at least 0.1 V | yes |
| hd_pump DVDD hold | ff_passive_high | pvdd_ua | 23.09 | tens of uA |  |
| hd_pump DVDD hold | ss_passive_low_1v65 | release_v | 1.276 | well below 1.65 V | yes |
| hd_pump DVDD hold | ss_passive_low_1v65 | flip_v | 1.087 |  |  |
| hd_pump DVDD hold | ss_passive_low_1v65 | again_v | 1.2 |  |  |
| hd_pump DVDD hold | ss_passive_low_1v65 | margin_v | 0.1886 | at least 0.1 V | yes |
| hd_pump DVDD hold | ss_passive_low_1v65 | pvdd_ua | 11.02 | tens of uA |  |
| hd_pump DVDD hold | ff_passive_high_1v65 | release_v | 1.207 | well below 1.65 V | yes |
| hd_pump DVDD hold | ff_passive_high_1v65 | flip_v | 0.9978 |  |  |
| hd_pump DVDD hold | ff_passive_high_1v65 | again_v | 1.14 |  |  |
| hd_pump DVDD hold | ff_passive_high_1v65 | margin_v | 0.2091 | at least 0.1 V | yes |
| hd_pump DVDD hold | ff_passive_high_1v65 | pvdd_ua | 17.89 | tens of uA |  |
| hd_pump DVDD hold | tt | release_v | 1.324 | well below 1.65 V | yes |
| hd_pump DVDD hold | tt | flip_v | 1.078 |  |  |
| hd_pump DVDD hold | tt | again_v | 1.241 |  |  |
| hd_pump DVDD hold | tt | margin_v | 0.2456 | at least 0.1 V | yes |
| hd_pump DVDD hold | tt | pvdd_ua | 18.7 | tens of uA |  |
| hd_pump DVDD hold | ss_hot | release_v | 1.293 | well below 1.65 V | yes |
| hd_pump DVDD hold | ss_hot | flip_v | 1.042 |  |  |
| hd_pump DVDD hold | ss_hot | again_v | 1.212 |  |  |
| hd_pump DVDD hold | ss_hot | margin_v | 0.2511 | at least 0.1 V | yes |
| hd_pump DVDD hold | ss_hot | pvdd_ua | 11.6 | tens of uA |  |
| hd_pump DVDD hold | ff_cold | release_v | 1.364 | well below 1.65 V | yes |
| hd_pump DVDD hold | ff_cold | flip_v | 1.1 |  |  |
| hd_pump DVDD hold | ff_cold | again_v | 1.274 |  |  |
| hd_pump DVDD hold | ff_cold | margin_v | 0.2643 | at least 0.1 V | yes |
| hd_pump DVDD hold | ff_cold | pvdd_ua | 29.68 | tens of uA |  |

### hd_chan DVDD detector (hold_chan bench)

| Block | Crossing | Figure | Value | Budget | Met |
| --- | --- | --- | --- | --- | --- |
| hd_chan DVDD detector | slow_cold | release_v | 1.196 | well below 1.65 V | yes |
| hd_chan DVDD detector | slow_cold | flip_in_v | 1.114 |  |  |
| hd_chan DVDD detector | slow_cold | flip_off_v | 1.116 |  |  |
| hd_chan DVDD detector | slow_cold | out_max_v | 6.074e-08 |  |  |
| hd_chan DVDD detector | slow_cold | margin_v | 0.07973 | at least 0.1 V | **no** |
| hd_chan DVDD detector | fast_hot_low | release_v | 1.132 | well below 1.65 V | yes |
| hd_chan DVDD detector | fast_hot_low | flip_in_v | 0.9391 |  |  |
| hd_chan DVDD detector | fast_hot_low | flip_off_v | 0.9392 |  |  |
| hd_chan DVDD detector | fast_hot_low | out_max_v | 3.354e-07 |  |  |
| hd_chan DVDD detector | fast_hot_low | margin_v | 0.1926 | at least 0.1 V | yes |
| hd_chan DVDD detector | pvdd_low | release_v | 1.165 | well below 1.65 V | yes |
| hd_chan DVDD detector | pvdd_low | flip_in_v | 1.044 |  |  |
| hd_chan DVDD detector | pvdd_low | flip_off_v | 1.045 |  |  |
| hd_chan DVDD detector | pvdd_low | out_max_v | 1.574e-07 |  |  |
| hd_chan DVDD detector | pvdd_low | margin_v | 0.1201 | at least 0.1 V | yes |
| hd_chan DVDD detector | dvdd_low | release_v | 1.314 | well below 1.65 V | yes |
| hd_chan DVDD detector | dvdd_low | flip_in_v | 1.107 |  |  |
| hd_chan DVDD detector | dvdd_low | flip_off_v | 1.107 |  |  |
| hd_chan DVDD detector | dvdd_low | out_max_v | 3.327e-07 |  |  |
| hd_chan DVDD detector | dvdd_low | margin_v | 0.2069 | at least 0.1 V | yes |
| hd_chan DVDD detector | ss_hot_pvdd_low | release_v | 1.176 | well below 1.65 V | yes |
| hd_chan DVDD detector | ss_hot_pvdd_low | flip_in_v | 1.044 |  |  |
| hd_chan DVDD detector | ss_hot_pvdd_low | flip_off_v | 1.044 |  |  |
| hd_chan DVDD detector | ss_hot_pvdd_low | out_max_v | 1.962e-07 |  |  |
| hd_chan DVDD detector | ss_hot_pvdd_low | margin_v | 0.1318 | at least 0.1 V | yes |
| hd_chan DVDD detector | ss_hot_dvdd_low | release_v | 1.332 | well below 1.65 V | yes |
| hd_chan DVDD detector | ss_hot_dvdd_low | flip_in_v | 1.101 |  |  |
| hd_chan DVDD detector | ss_hot_dvdd_low | flip_off_v | 1.101 |  |  |
| hd_chan DVDD detector | ss_hot_dvdd_low | out_max_v | 1.917e-07 |  |  |
| hd_chan DVDD detector | ss_hot_dvdd_low | margin_v | 0.2316 | at least 0.1 V | yes |
| hd_chan DVDD detector | ff_cold_pvdd_low | release_v | 1.153 | well below 1.65 V | yes |
| hd_chan DVDD detector | ff_cold_pvdd_low | flip_in_v | 1.033 |  |  |
| hd_chan DVDD detector | ff_cold_pvdd_low | flip_off_v | 1.033 |  |  |
| hd_chan DVDD detector | ff_cold_pvdd_low | out_max_v | 7.115e-08 |  |  |
| hd_chan DVDD detector | ff_cold_pvdd_low | margin_v | 0.1196 | at least 0.1 V | yes |
| hd_chan DVDD detector | ff_cold_dvdd_low | release_v | 1.296 | well below 1.65 V | yes |
| hd_chan DVDD detector | ff_cold_dvdd_low | flip_in_v | 1.097 |  |  |
| hd_chan DVDD detector | ff_cold_dvdd_low | flip_off_v | 1.097 |  |  |
| hd_chan DVDD detector | ff_cold_dvdd_low | out_max_v | 4.511e-08 |  |  |
| hd_chan DVDD detector | ff_cold_dvdd_low | margin_v | 0.1989 | at least 0.1 V | yes |
| hd_chan DVDD detector | ss_cold_dvdd_low | release_v | 1.346 | well below 1.65 V | yes |
| hd_chan DVDD detector | ss_cold_dvdd_low | flip_in_v | 1.191 |  |  |
| hd_chan DVDD detector | ss_cold_dvdd_low | flip_off_v | 1.191 |  |  |
| hd_chan DVDD detector | ss_cold_dvdd_low | out_max_v | 1.624e-07 |  |  |
| hd_chan DVDD detector | ss_cold_dvdd_low | margin_v | 0.1547 | at least 0.1 V | yes |
| hd_chan DVDD detector | ss_passive_low | release_v | 1.263 | well below 1.65 V | yes |
| hd_chan DVDD detector | ss_passive_low | flip_in_v | 1.124 |  |  |
| hd_chan DVDD detector | ss_passive_low | flip_off_v | 1.124 |  |  |
| hd_chan DVDD detector | ss_passive_low | out_max_v | 8.649e-08 |  |  |
| hd_chan DVDD detector | ss_passive_low | margin_v | 0.1387 | at least 0.1 V | yes |
| hd_chan DVDD detector | ff_passive_high | release_v | 1.216 | well below 1.65 V | yes |
| hd_chan DVDD detector | ff_passive_high | flip_in_v | 1.028 |  |  |
| hd_chan DVDD detector | ff_passive_high | flip_off_v | 1.028 |  |  |
| hd_chan DVDD detector | ff_passive_high | out_max_v | 1.614e-07 |  |  |
| hd_chan DVDD detector | ff_passive_high | margin_v | 0.1882 | at least 0.1 V | yes |
| hd_chan DVDD detector | ss_passive_low_1v65 | release_v | 1.186 | well below 1.65 V | yes |
| hd_chan DVDD detector | ss_passive_low_1v65 | flip_in_v | 1.086 |  |  |
| hd_chan DVDD detector | ss_passive_low_1v65 | flip_off_v | 1.087 |  |  |
| hd_chan DVDD detector | ss_passive_low_1v65 | out_max_v | 1.183e-07 |  |  |
| hd_chan DVDD detector | ss_passive_low_1v65 | margin_v | 0.09911 | at least 0.1 V | **no** |
| hd_chan DVDD detector | ff_passive_high_1v65 | release_v | 1.142 | well below 1.65 V | yes |
| hd_chan DVDD detector | ff_passive_high_1v65 | flip_in_v | 0.9976 |  |  |
| hd_chan DVDD detector | ff_passive_high_1v65 | flip_off_v | 0.9977 |  |  |
| hd_chan DVDD detector | ff_passive_high_1v65 | out_max_v | 1.517e-06 |  |  |
| hd_chan DVDD detector | ff_passive_high_1v65 | margin_v | 0.1444 | at least 0.1 V | yes |
| hd_chan DVDD detector | tt | release_v | 1.239 | well below 1.65 V | yes |
| hd_chan DVDD detector | tt | flip_in_v | 1.078 |  |  |
| hd_chan DVDD detector | tt | flip_off_v | 1.078 |  |  |
| hd_chan DVDD detector | tt | out_max_v | 3.049e-07 |  |  |
| hd_chan DVDD detector | tt | margin_v | 0.1611 | at least 0.1 V | yes |
| hd_chan DVDD detector | ss_hot | release_v | 1.175 | well below 1.65 V | yes |
| hd_chan DVDD detector | ss_hot | flip_in_v | 1.042 |  |  |
| hd_chan DVDD detector | ss_hot | flip_off_v | 1.042 |  |  |
| hd_chan DVDD detector | ss_hot | out_max_v | 7.459e-08 |  |  |
| hd_chan DVDD detector | ss_hot | margin_v | 0.1327 | at least 0.1 V | yes |
| hd_chan DVDD detector | ff_cold | release_v | 1.297 | well below 1.65 V | yes |
| hd_chan DVDD detector | ff_cold | flip_in_v | 1.097 |  |  |
| hd_chan DVDD detector | ff_cold | flip_off_v | 1.099 |  |  |
| hd_chan DVDD detector | ff_cold | out_max_v | 5.211e-07 |  |  |
| hd_chan DVDD detector | ff_cold | margin_v | 0.1973 | at least 0.1 V | yes |
