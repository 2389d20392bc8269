# Pump with overlapping phases

The gate-sense interlock of hd_pump lets a switch turn on only once the other-phase switches that it could short are sensed off (S1 against S3, S2 against S4, and S1 after S2 is on). hd_nov normally leaves a gap of about 10 ns between the phases, so the interlock is not exercised by the pump bench. The design review (finding R19) asks for a run in which the phases overlap, to show that no order of clock edges lets S1 and S3, or S2 and S4, conduct together.

## Bench

benches/pump_overlap.spice holds hd_pump on the board parts of the pump bench (supply, double-bonded pins, 1 uF flying and 2.2 uF hold capacitors, on-chip decoupling stand-in, lossy pad capacitors) with the same 66 mA load and the hold capacitor pre-charged to the VNEG that about 1.5 ohm gives. hd_nov is left out. The four phase inputs (phi1, phi1b, phi2, phi2b) come from four pulse sources through kit sky130_fd_sc_hd__buf_4 cells, so the overlap is set exactly. Both soft bits are high (full size).

The deck runs six carriers twice:
- with phi1 and phi2 both high for 5 ns at each transition (phi1 rises 5 ns before phi2 falls, and phi2 rises 5 ns before phi1 falls);
- with a 10 ns gap at each transition, as hd_nov gives, for comparison (figures prefixed gap_).

| Figure | Meaning |
| --- | --- |
| overlap_rise_ns, overlap_fall_ns | overlap of phi1 and phi2 at the buffer outputs, at DVDD/2 |
| request_overlap_rise_ns, request_overlap_fall_ns | overlap of the S1 and S3 requests (req1, req3) after the level shifters |
| peak_pvddp_ma, peak_vnegp_ma | largest current magnitude in the PVDDP and VNEGP package pins |
| peak_pvddp_port_ma, peak_vnegp_port_ma | the same at the pump's own ports, between the on-chip decoupling and hd_pump |
| s1_s3_drive_v, s2_s4_drive_v | largest over the run of the smaller gate drive of the pair, so a value below both thresholds means that the pair was never on together |

The gate drives are taken from the lower terminal of an NMOS and the higher terminal of S1, because cfp and cfn pass the rails during the phase edges. The S1 and S3 drives are the largest of their three segments.

## Results

Run on 23 December with `signoff sim benches/crossings/crossings.toml pump_overlap --corner CORNER --samples 0 -j 1 --out build/crossings/overlap/CORNER`, schematic netlists, seed 1. CPU time is the user time of the whole `signoff sim` call.

| Figure | ff_cold, 5 ns overlap | ff_cold, 10 ns gap | tt, 5 ns overlap | tt, 10 ns gap |
| --- | --- | --- | --- | --- |
| phase overlap, rise and fall edges (ns) | 5.05, 5.05 | -9.96, -9.94 | 5.04, 5.06 | -9.96, -9.94 |
| request overlap after the shifters (ns) | 4.76, 4.36 | -10.24, -10.67 | 4.70, 4.03 | -10.31, -11.02 |
| peak_pvddp_ma | 381.3 | 387.1 | 309.2 | 310.7 |
| peak_vnegp_ma | 332.7 | 323.9 | 294.4 | 293.6 |
| peak_pvddp_port_ma | 362.6 | 361.0 | 308.0 | 307.7 |
| peak_vnegp_port_ma | 333.0 | 325.8 | 292.4 | 294.6 |
| s1_s3_drive_v | 0.284 | 0.287 | 0.279 | 0.278 |
| s2_s4_drive_v | 0.247 | 0.235 | 0.215 | 0.212 |
| CPU, both runs (s) | 79.5 | | 78.2 | |

In the gap runs the overlap figures are negative, and their magnitude is the gap.

The requests reach the interlock overlapped by 4.0 to 4.8 ns, so the interlock, not the clock, has to hold the switches apart. With the overlap the peak pin currents stay within 9 mA (3%) of the gap runs at both corners, against the 4 to 5 A that S1 and S3 together would draw through about 0.4 ohm. The smaller gate drive of each pair never exceeds 0.29 V, well below the g5v0d10v5 thresholds at 1 uA/um (0.77 V NMOS and 1.00 V PMOS at ff_cold and at tt, from the drv bench of the same date). The interlock therefore keeps S1/S3 and S2/S4 from conducting together when the phases overlap by 5 ns at both edges, at ff_cold and at tt.

The run does not cover an overlap longer than 5 ns, an overlap at one edge only, or the soft segments at 1/16 and 1/4 size.
