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

The figures come from one `signoff run` on a fresh clone (the run of `.ci/run` that ended in 67 minutes, failing only on the two mismatch rows, which are now on the pending list), at the corners of the specification: tt (1.80 V, 27 C), ss_cold (1.65 V, -20 C), ss_hot (1.65 V, 85 C) and ff_cold (1.95 V, -20 C). Every figure is from the schematic. CPU is the wall time of one run on one core while eight ran at once on eight cores.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench, CPU a run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| output_positive | pos_v, V | at least 1.10 | 1.467 | 1.346 | 1.331 | 1.600 | output, 31 to 34 min |
| output_negative | neg_v, V | at least 1.10 | 1.362 | 1.247 | 1.222 | 1.495 | output |
| efficiency | eff_pct, % | at least 75 | 92.6 (a) | | | | output |
| isolation | shift_ns, ns | at most 0.5 | 0.102 | 0.358 | 0.449 | 0.156 | isolation, 23 to 25 min |
| dead_time_min | min_ns, ns | at least 0.5 | 1.139 | 1.345 | 1.611 | 0.853 | deadtime, 1.5 min |
| dead_time_max | max_ns, ns | at most 4.0 | 1.247 | 1.486 | 1.688 | 0.966 | deadtime |
| dead_time_*_mismatch | min_ns, max_ns over samples | as above | 1.135 to 1.151, 1.239 to 1.270 (b) | | | | deadtime at tt |
| startup | t90_us, us | at most 150 | 31.8 | 32.5 | 34.1 | 27.9 | startup, 22 to 25 min |
| idle_power | power_mw, mW | at most 10 | 6.44 | | | | idle, 4.0 min |
| function_typical, function | power_mw, mW | at least 10 | 24.38 | 20.46 | 19.99 | 29.05 | tone, 22 to 26 min |
| logic_bench, logic_reset | failures, unknown_outputs | 0 | 0, 0 | | | | logic (Icarus), seconds |
| dynamic_range, model_agreement | dr_db, agree_pct | 90 dB, 2% | not built | | | | model |
| setup_slack, hold_slack, route_violations | | | not built | | | | flow |

(a) From `signoff sim signoff/headdrive.toml output --corner tt` on the final deck, which starts the outputs nearer their end point and takes the change of stored energy out of the supply power (`doc/notes/efficiency_stored_energy.md`). The CI run above used the earlier deck and printed 106%, a figure that is wrong for the reason in that note; its output voltages agree with the final deck within 3 mV at tt (1.470 and 1.363 V).

(b) 19 of 20 samples; sample 11 did not finish within the bench's limit, so both mismatch rows are unmet and listed (`doc/notes/deadtime_mismatch_sample.md`).

The startup bench also records, at tt, ss_cold, ss_hot and ff_cold: peak PVDD current 404, 352, 306 and 475 mA; cfn_margin_v -0.174, -0.198, -0.152 and -0.212 V (the architecture holds it above -0.3 V); click_v on disable 1.2 to 1.5 mV; and click_on_v, the output step on enable, 0.99, 0.90, 0.85 and 1.10 V, which the mute ramp is meant to remove. The tone bench also gives carrier_mhz = 1.536 at every corner, with two codes taken every carrier (3.072 MHz). The output runs settle VNEG at -1.804 V (59 ticks) and -1.689 V (5 ticks) at tt.

Every figure above is from the schematic (kit devices with junction areas, estimated wire loads, lumped board parts); nothing is drawn or extracted yet, and the model is not built yet. Open rows and parts are listed in `signoff/pending`, which CI prints.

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
