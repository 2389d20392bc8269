# PVDD below range: the detector released below the PMOS threshold

## Design

hd_pwm holds the pump and both channels while hd_pdet reports PVDD missing. The detector is a high-voltage NMOS with PVDD on its gate against a pull-up of about 1 uA from DVDD, so its trip follows that NMOS and not the output PMOS, which needs 1.157 V of gate drive to pass 1 uA/um at ss_cold (2.2 V on its drain). The detector tripped at 1.035 V there. On a slow regulator ramp the logic was released at about 1.04 V and ran the soft count to full size before PVDD reached 1.1 V (design review finding R23).

The low_pvdd bench holds PVDD at 1.10 V and then at 1.30 V for some tens of microseconds, with DVDD up from the start, en high from 0.5 us, ramp low and both channels at 32 ticks, from discharged rails. The two levels are written into the board's PVDD source by `alter` in the control block, so board.spice is unchanged and the corner's PVDD does not reach the run. The deck prints the source current (peak_ma), CFN less VNEGP (cfn_margin_v) and the shortest dead time of each channel at the output gates, each gate against its own device's threshold at 1 uA/um. A gate edge that is not found within 16 ticks of its PWM edge fails the run.

## What failed

The first form of the bench recorded the logic with pvdd_ok high throughout, as the old detector gave at 1.10 V. PVDD held 1.10 V to 52 us, so the soft count reached full size at 31.92 us, and then ramped to 1.30 V over 2 us. The 5 ns column is `signoff sim` at ss_cold with the old detector; the 1 ns column is a copy of that run folder with the largest step at 1 ns, run by ngspice with signoff's start-up file. Both runs failed, as the deck makes them.

| Level | Figure | 5 ns step | 1 ns step |
| --- | --- | --- | --- |
| 1.10 V | carriers that lost a gate edge | all 156 | all 156 |
| 1.10 V | VNEG at 52 us | -0.002 V | -0.002 V |
| 1.10 V | peak_ma | 2.7 | 2.6 |
| 1.30 V | peak_ma (from 57 us) | 514 | 517 |
| 1.30 V | cfn_margin_v | -0.278 | -0.199 |
| 1.30 V | shortest dead time | 1.82 ns | 3.36 ns |

At 1.10 V the pump never started, so VNEG stayed at ground and the gates swung only from ground to PVDD. The PMOS gate reached 1.109 V of its 1.157 V and the NMOS gate 0.50 V of its 0.908 V, so neither device ever reached 1 uA/um and no dead time exists. Four more carriers lost an edge while PVDD ramped. When PVDD reached 1.30 V the pump, already at full size, charged the empty hold capacitor and drew 517 mA, over the 500 mA of the own row.

## Fix

The release now waits for a PVDD at which the rows hold. In hd_pdet the sense NMOS went from W/L = 1/2 to 1/7 (1 um wide, 7 um long) and the hysteresis device from 1/2 to 0.5/7, half the sense width. The sense runs near weak inversion, so the trip moves only about 0.1 V for each halving of W/L. The sizes were found by hand on the block bench (benches/pdet.spice, `signoff sim` on a copy of the configuration with that bench):

| Sense, hysteresis (W/L in um) | tt up | ss_cold up / down | ss_hot up | ff_cold up |
| --- | --- | --- | --- | --- |
| 1/2, 1/2 (before) | 1.007 | 1.035 / 0.974 | 0.943 | 1.055 |
| 0.6/4, 0.6/4 | 1.199 | 1.177 / 1.076 | 1.126 | 1.257 |
| 0.8/5, 0.8/5 | 1.193 | 1.162 / 1.064 | 1.110 | 1.263 |
| 1/6, 1/6 | 1.206 | 1.174 / 1.070 | 1.120 | 1.275 |
| 0.5/8, 0.5/8 | 1.447 | 1.362 / 1.202 | 1.361 | 1.515 |
| 1/8, 0.5/8 | 1.273 | 1.220 / 1.140 | 1.182 | 1.348 |
| 1/7, 0.5/7 (kept) | 1.240 | 1.197 / 1.122 | 1.151 | 1.312 |

We kept 1/7 rather than 1/8 because at 1/8 the trip at tt (1.273 V) lies so near 1.30 V that the detector's edge at tt comes 0.65 us after the one at ss_cold, more than one sample window of the recorded logic. With 1/7 both edges fit one window, and the falling trip at ss_cold stays above 1.10 V.

Block bench with the kept sizes:

| Corner | Trip up, V | Trip down, V | Hysteresis, mV | Delay on a step, ns | DVDD current, uA |
| --- | --- | --- | --- | --- | --- |
| tt | 1.240 | 1.136 | 103 | 12.9 | 1.11 |
| ss_cold | 1.197 | 1.122 | 76 | 14.6 | 0.67 |
| ss_hot | 1.151 | 1.055 | 96 | 15.5 | 0.68 |
| ff_cold | 1.312 | 1.200 | 112 | 11.2 | 1.76 |

The same bench at the 13 points of the crossings configuration put the trip between 1.136 V (fast_hot_low) and 1.315 V (pvdd_low, tt with PVDD at 1.65 V and DVDD at 1.95 V), 0.33 V or more under the lowest PVDD. At ff_cold the trip is above 1.30 V, so there the bench would hold the logic at both levels. It is not run at ff_cold.

## Bench after the fix

PVDD holds 1.10 V to 19.75 us and ramps to 1.30 V over 0.5 us. The logic is recorded with pvdd_ok low until 20.5 us, inside the sample window from 20.177 to 20.828 us. It enables the channels at 21.50 us and reaches full size at 52.75 us, and the run ends at 74 us. The run fails when any of these does not hold:

- at 1.10 V, pvdd_ok stays low from 0.5 us, and no output gate, output or CFP moves by more than 0.1 V
- the real detector rises between 20.177 and 20.793 us (the window less three clocks of synchroniser and margin) and stays high to the end
- every gate edge of both channels is found at 1.30 V

peak_ma at 1.30 V is taken from 24.25 us. Before that the source also charges the 10 uF board capacitor through the ramp (2.3 A at its end, falling with 0.6 us), which leaves out the first four carriers after enable, with the pump at 1/16 size. There the chip drew at most 81 mA through its PVDD pins, gate-charge spikes included. The dead time is measured over every carrier from enable to the end of the run.

The time step is held to 1 ns. At 5 ns the gate edges were taken in steps of 1.2 to 1.9 ns and the figures moved well beyond the margins of the rows (ss_cold, kept detector, earlier channel, reltol 3e-3 unless noted):

| Largest step | peak_ma | cfn_margin_v | Shortest dead time, ns | Analysis CPU, s |
| --- | --- | --- | --- | --- |
| 5 ns | 324.8 | -0.278 | 1.44 | 162 |
| 1 ns (kept) | 320.5 | -0.192 | 3.34 | 253 |
| 1 ns, reltol 1e-3 | 322.2 | -0.192 | 3.21 | 373 |
| 0.5 ns | 320.9 | -0.193 | 3.41 | 476 |

The first row is `signoff sim`, the others copies of its run folder run by ngspice with signoff's start-up file. That file matters: with only `set ngbehavior=hsa` the operating point came out different, with pvdd_ok at 0.63 V (low within 20 ns) and about 100 mA through the chip. The deck therefore reads pvdd_ok from 0.5 us, when en rises, since the logic ignores it before.

## Results

`signoff sim` of low_pvdd on 24 December with `--samples 0`, on a copy of the configuration with the bench and its rows added, schematic pump, clock and detector. The redrawn channel (gate senses skewed 3:1) runs on its extraction; the earlier extraction, with that channel's schematic of hd_drv, is the one of every run above.

| Figure | ss_cold | tt | ss_cold, earlier channel | tt, earlier channel |
| --- | --- | --- | --- | --- |
| pvdd_ok at 1.10 V, highest | 15 uV | 13 uV | 8 uV | 10 uV |
| largest move of a gate or output at 1.10 V | 42 mV | 55 mV | 42 mV | 54 mV |
| peak_ma at 1.10 V | 0.05 | 0.20 | 0.05 | 0.20 |
| detector up (window 20.177 to 20.793 us) | 20.338 us | 20.639 us | 20.338 us | 20.634 us |
| peak_ma at 1.30 V (at most 500) | 319.8 | 242.9 | 320.5 | 241.8 |
| cfn_margin_v (at least -0.3) | -0.192 | -0.174 | -0.192 | -0.174 |
| dead time left / right, ns (at least 0.5) | 2.80 / 2.81 | 1.79 / 1.80 | 3.34 / 3.36 | 2.20 / 2.21 |
| VNEG over the last 2 us | -0.990 V | -1.287 V | -0.991 V | -1.288 V |
| analysis CPU, s | 254 | 259 | 284 | 274 |
| whole run | 4 min 32 s | 4 min 37 s | 5 min 4 s | 4 min 55 s |

The inrush peaks when the soft count steps to full size (53.8 us), and CFN dips most in the first carriers after enable (22.0 us).

## Open points

- At 1.30 V and ss_cold the pump stops. From about 58 us it skips phases, and after 66 us S4 stays on and S2 off while its requests keep toggling, so VNEG rests near -0.99 V. No row sees this. It happens at every time step tried (5, 1 and 0.5 ns) and not at tt, where VNEG reaches -1.288 V.
- The later trip moves the detector's edges in the PVDD-order benches, which were recorded for the old trip. pvdd_late rose at 42.275 us at tt (limit 42.278 us) and at 42.359 us at ss_cold, which fails its run. pvdd_drop rose at 42.271 us at tt and at 42.370 us at ss_cold (fails), and fell at 34.519 us at ss_cold (window from 34.500 us). The edges at tt and ss_cold fall on either side of the sample at 42.313 us, so these benches need their PVDD ramp moved about 0.2 us earlier rather than a new recorded edge.
- The whole-circuit benches that take the 5 ns step (startup, pvdd_late, pvdd_drop) may move by as much as this one did.

## Open: the pump stalls at 1.30 V at ss_cold

In the ss_cold run after the fix the pump skips phases from about 58 us, and after 66 us S4 stays on and
S2 off while the requests keep toggling, so VNEG rests near -0.99 V. It happened at every time step tried
(0.5, 1 and 5 ns) and not at tt. No row catches it: no current flows through two switches and CFN stays
within its margin. It is listed in signoff/pending until the pump's shifters and interlock are checked at
1.2 to 1.3 V of PVDDP, where the release now lets them run.
