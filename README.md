# ikaheaddrive

ikaheaddrive is the stereo, ground-referenced class-D headphone output of a SKY130 mobile audio codec, designed at transistor level. Asymmetric PWM logic turns each pair of 64x sigma-delta codes into the two edges of one 1.536 MHz carrier. Two power channels (level shifter, break-before-make driver, g5v0d10v5 output stage) switch each output between PVDD and a negative rail, and one inverting charge pump on an external flying capacitor makes that rail, so the outputs swing about ground into 32 ohm earpieces.

```
 codes ──► hd_pwm (RTL, DVDD) ──pwm_l, off──► hd_chan L: hd_ls ─► hd_drv ─► hd_stage ─► OUTL ─ 22 uH ─┬─ 32 ohm
 clk 98.304 MHz      │        ──pwm_r, off──► hd_chan R (same)                         OUTR ─ ...      └─ 1 uF
 offset[4:0] ────────┤        ──pump_clk───► hd_nov ─► hd_pump (S1..S4, shifters, interlock, soft segments)
 en ─────────────────┤        ──soft[1:0]──►            CFP ─ 1 uF ─ CFN     VNEGP ─┬─ 2.2 uF ─ GND
 pvdd_ok ◄───────────┘◄── hd_pdet (PVDD present) ◄── PVDD                      VNEG ─┘ (channels, joined at the capacitor)
```

## Results

The figures come from `signoff run signoff/headdrive.toml` in `.ci/run` on a fresh clone of commit 987dd47 on 23 December (51 minutes on 8 cores; an earlier run on 91b0f5c gave the same figures and took 365 core-minutes), at the corners of the specification: tt (1.80 V, 27 C), ss_cold (1.65 V, -20 C), ss_hot (1.65 V, 85 C) and ff_cold (1.95 V, -20 C). Every figure is from the schematic. CPU is the analysis time that ngspice printed for one run (`rusage time`) while eight ran at once on eight cores; a run alone takes about two thirds of it.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Source | Bench, CPU a run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| output_positive | pos_v, V | at least 1.10 | 1.463 | 1.339 | 1.333 | 1.593 | schematic | output, 9.0 to 11.4 min |
| output_negative | neg_v, V | at least 1.10 | 1.365 | 1.250 | 1.231 | 1.501 | schematic | output |
| efficiency | eff_pct, % | at least 75 | 92.1 | | | | schematic | output |
| isolation | shift_ns, ns | at most 0.5 | 0.131 | 0.241 | **0.532, unmet** | 0.219 | schematic | isolation, 21.6 to 23.6 min |
| dead_time_min | min_ns, ns | at least 0.5 | 1.129 | 1.333 | 1.606 | 0.844 | schematic | deadtime, 3.4 to 3.9 min |
| dead_time_max | max_ns, ns | at most 4.0 | 1.235 | 1.461 | 1.665 | 0.946 | schematic | deadtime |
| dead_time_*_mismatch | min_ns, max_ns over 20 samples | as above | 1.121 to 1.144, 1.191 to 1.245 | | | | schematic | deadtime at tt, 2.8 to 3.9 min |
| startup | t90_us, us | at most 150 | 31.8 | 32.7 | 34.1 | 27.9 | schematic | startup, 11.9 to 14.8 min |
| idle_power | power_mw, mW | at most 10 | 6.46 | | | | schematic | idle, 3.0 min |
| function_typical, function | power_mw, mW | at least 10 | 24.50 | 20.60 | 20.15 | 29.20 | schematic | tone, 19.2 to 20.6 min |
| pvdd_late_inrush (own) | peak_ma, mA | at most 500 | 407 | 353 (c) | 307 (c) | 478 (c) | schematic | pvdd_late, 6.8 min |
| pvdd_late_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.179 | -0.194 (c) | -0.156 (c) | -0.193 (c) | schematic | pvdd_late |
| pvdd_drop_inrush (own) | peak_ma, mA | at most 500 | 196 | 193 (c) | 98 (c) | 249 (c) | schematic | pvdd_drop, 10.2 min |
| pvdd_drop_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.176 | -0.221 (c) | -0.134 (c) | -0.223 (c) | schematic | pvdd_drop |
| logic_bench, logic_reset | failures, unknown_outputs | 0 | 0, 0 | | | | logic (RTL) | logic (Icarus), seconds |
| dynamic_range, model_agreement | dr_db, agree_pct | 90 dB, 2% | not built | | | | model | model |
| setup_slack, hold_slack, route_violations | | | not built | | | | not built | flow |

(c) From `make pvdd-corners` (`signoff sim` at that corner), not from CI, which holds the own PVDD-order rows at tt only (`doc/notes/pvdd_present.md`).

The isolation row is unmet at ss_hot and listed, with its cause as far as it is known, in `doc/notes/isolation_ss_hot.md`. The startup bench also records, at tt, ss_cold, ss_hot and ff_cold: peak PVDD source current 405, 352, 306 and 475 mA (through the PVDD pins, with the gate-charge spikes that the board capacitor supplies: 848, 753, 626 and 1079 mA); cfn_margin_v -0.169, -0.198, -0.155 and -0.219 V (the architecture holds it above -0.3 V); click_v on disable 1.0 to 2.2 mV; and click_on_v, the output step on enable, 0.99, 0.90, 0.85 and 1.10 V, which the mute ramp is meant to remove. The tone bench gives carrier_mhz = 1.536 at every corner, with two codes taken every carrier (3.072 MHz). The output runs settle VNEG at -1.804 V (59 ticks) and -1.688 V (5 ticks) at tt, and the two channels at 59 ticks agree within 1 mV.

Every figure above is from the schematic (kit devices with junction areas, estimated wire loads, lumped board parts); nothing is drawn or extracted yet, and the model is not built yet. Open rows and parts are listed in `signoff/pending`, which CI prints. CI took 50 minutes against the 30 minutes that it aims at, and most whole-circuit runs take more than 10 minutes of one core; both stand in `signoff/pending` (`doc/notes/simulator_options.md`).

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). It is the project's sign-off and judges the benches against the specification's limits, which the project copies unchanged into `signoff/headdrive.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Two commands do all of the set-up and work on a fresh machine of this kind (ngspice 45, Icarus Verilog, Verilator and signoff installed, sky130A under `$PDK_ROOT`):

| Command | What it does |
| --- | --- |
| `make typical` | builds the logic images and stimuli, then runs the whole circuit at the typical corner, one bench after the other, and prints every figure |
| `make test` | builds, runs the unit tests and the RTL bench, prints `signoff/pending`, then runs `signoff run signoff/headdrive.toml` |

`.ci/run` installs what it needs and calls `make test`. `make typical CORNER=ss_hot` runs another corner, and `make pvdd-corners` runs the two PVDD-order benches at the three corners that CI leaves out.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: hd_ls, hd_drv, hd_stage, hd_chan, hd_nov, hd_pump, hd_pdet, hd_top |
| rtl/ | hd_pwm, the asymmetric PWM generator |
| benches/ | ngspice decks, the shared board parts, the logic recorder and d_cosim wrapper, and measure.py |
| model/ | the third-order multi-bit modulator |
| tests/ | unit tests, the RTL bench and its planted fault, and the code files in tests/cases/ |
| doc/ | the design review table and the design notes |
| signoff/ | the configuration, the copied limits and the pending list |

The logic runs in the transistor benches as a recorded stimulus. `benches/cosim/build.sh` runs hd_pwm in Icarus with the bench's code file and writes its outputs as PWL sources in `build/stim/`, which the deck replays through kit sc_hd buffers. The same RTL also runs inside ngspice through d_cosim (`benches/cosim_check.spice`). The whole-circuit decks do not use d_cosim, because Icarus cannot step back when ngspice rejects a time step, and the resulting errors void a run (see `doc/notes/cosim_rollback.md`). The logic's only input from the analog part is pvdd_ok from the PVDD-present detector hd_pdet. Every bench but two records it as high throughout, with PVDD up from the start. The two PVDD-order benches (pvdd_late, pvdd_drop) record it switching at a chosen time, and each fails its run unless the real detector in the transistor circuit switches inside the same sample window of the logic, so that the recorded logic is the one that the circuit would have made.
