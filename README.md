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

The figures come from `signoff run` of both configurations in `.ci/run` on a fresh clone of commit 55e5892 with an empty HOME, on 23 December: 37.2 minutes on 8 cores, and 206 core-minutes of ngspice analysis over 70 bench runs (the sum of the CPU column), within the 240 of the budget. The circuit is that of commit af3bcda, whose CI run gave the same figure for every row. The corners are those of the specification: tt (1.80 V, 27 C), ss_cold (1.65 V, -20 C), ss_hot (1.65 V, 85 C) and ff_cold (1.95 V, -20 C). The channel in every bench is the drawn hd_chan, extracted by Magic with its parallel fingers merged; the pump, its clock, the PVDD detector and the board logic drivers are schematics. signoff prints such a figure as "on the schematic", because not every block of the deck is drawn. CPU is the analysis time that ngspice printed for one run (`rusage time`) with up to eight runs at once; for the model bench it is the CPU time of its four ngspice runs, and its Verilator runs add 18 to 20 s.

| Row | Figure, unit | Limit | tt | ss_cold | ss_hot | ff_cold | Source | Bench, CPU a run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| output_positive | pos_v, V | at least 1.10 | 1.453 | 1.334 | 1.326 | 1.586 | extracted channel | output, 191 to 218 s |
| output_negative | neg_v, V | at least 1.10 | 1.360 | 1.247 | 1.216 | 1.495 | extracted channel | output |
| efficiency | eff_pct, % | at least 75 | 91.9 | | | | extracted channel | output |
| output_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.142 | -0.163 | -0.116 | -0.153 | extracted channel | output |
| isolation | shift_ns, ns | at most 0.5 | 0.316 | 0.437 | 0.418 | 0.074 | extracted channel | isolation, 621 to 728 s |
| isolation_48 (own) | shift_ns, ns | at most 0.5 | 0.387 | 0.422 (c) | **0.623, unmet** | 0.252 (c) | extracted channel | isolation_48, 533 to 543 s |
| isolation_16 (own) | shift_ns, ns | at most 0.5 | **0.735, unmet** | no figure (c, d) | **1.315, unmet** | 0.475 (c) | extracted channel | isolation_16, 550 to 554 s |
| dead_time_min | min_ns, ns | at least 0.5 | 1.337 | 1.576 | 1.774 | 1.104 | extracted channel | deadtime, 21 to 30 s |
| dead_time_max | max_ns, ns | at most 4.0 | 1.525 | 1.765 | 2.064 | 1.197 | extracted channel | deadtime |
| dead_time_*_mismatch | min_ns, max_ns over 20 samples | as above | 1.326 to 1.348, 1.513 to 1.538 | | | | extracted channel | deadtime at tt |
| channel_dead_time_min (signoff/hd_chan.toml) | min_ns, ns | at least 0.5 | 1.333 | 1.579 | 1.763 | 1.108 | extracted channel | deadtime, 23 to 42 s |
| dead_time_start (own) | min_ns, ns | at least 0.5 | 4.673 | 7.548 | 7.257 | 2.981 | extracted channel | deadtime_start, 29 to 35 s |
| startup | t90_us, us | at most 150 | 31.8 | 32.2 | 34.1 | 27.9 | extracted channel | startup, 347 to 404 s |
| idle_power | power_mw, mW | at most 10 | 7.70 | | | | extracted channel | idle, 36 s |
| function_typical, function | power_mw, mW | at least 10 | 28.81 | 24.24 | 23.48 | 34.58 | extracted channel | tone, 181 to 200 s |
| pvdd_late_inrush (own) | peak_ma, mA | at most 500 | 409 | 356 (c) | 309 (c) | 480 (c) | extracted channel | pvdd_late, 155 s |
| pvdd_late_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.188 | -0.197 (c) | -0.157 (c) | -0.193 (c) | extracted channel | pvdd_late |
| pvdd_drop_inrush (own) | peak_ma, mA | at most 500 | 194 | 193 (c) | 98 (c) | 249 (c) | extracted channel | pvdd_drop, 237 s |
| pvdd_drop_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.171 | -0.220 (c) | -0.135 (c) | -0.216 (c) | extracted channel | pvdd_drop |
| sequence_hold (own) | hold_peak_ua, uA | at most 1000 | 1.58 | 1.32 (c) | 0.46 (c) | 1.66 (c) | extracted channel | sequence, 116 s |
| sequence_inrush (own) | peak_ma, mA | at most 500 | 200 | 149 (c) | 152 (c) | 260 (c) | extracted channel | sequence |
| sequence_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.164 | -0.187 (c) | -0.160 (c) | -0.194 (c) | extracted channel | sequence |
| sequence_hold_margin (own) | margin_v, V | at least 0.1 | 0.246 | 0.153 | 0.251 | 0.264 | pump schematic | hold, 109 to 281 s |
| logic_bench, logic_reset | failures, unknown_outputs | 0 | 0, 0 (20779 checks) | | | | logic (RTL) | logic (Icarus), 14 s |
| drc, lvs, pex of hd_chan | | zero errors, match | pass, pass (86 devices, 7 ports), 8826 fF | | | | layout | signoff/hd_chan.toml |
| dynamic_range | dr_db, dB | at least 90 (stretch 95) | 114.9 | 114.9 | 114.9 | 114.8 | model, network noise an estimate | model, 315 to 354 s |
| model_agreement | agree_pct, % | at most 2 | 0.24 | 0.30 | 0.62 | 0.10 | model against extracted channel | model |
| model_pump_rout (own) | pump_rout_ohm, ohm | at most 1.8 at ss | 1.391 | 1.425 | 1.653 | 1.228 | pump schematic | model |
| model_ron_p, model_ron_n (own) | ron_p_ohm, ron_n_ohm, ohm | at most 1.0 at ss_hot | 0.702, 0.682 | 0.691, 0.641 | 0.921, 0.904 | 0.548, 0.544 | extracted channel | model |
| setup_slack, hold_slack | ns | at least 0 | 3.271, 0.209 | | | | ORFS, slow and fast corners, 5% derate | flow, about 2 minutes on 2 cores |
| route_violations | violations | 0 | 0 | | | | ORFS, routed | flow |

(c) From `make pvdd-corners`, `make sequence-corners` and `make isolation-corners` (`signoff sim` at that corner) on 23 December, on the circuit of commit af3bcda before it was committed, not from CI, which holds these own rows at tt (and the isolation steps at tt and ss_hot) only. The sequence run at ss_hot was repeated once the configuration declared hold_peak_ua as printed in uA (signoff had refused 0.46 as lacking its unit's prefix).

(d) At ss_cold the isolation_16 run stops at 10.0 us with ngspice's "Timestep too small" at the inner node of the PVDDP pin model, the same in two runs, and gives no figure; it is listed in `signoff/pending`.

CPU of the remaining runs in CI: deadtime 24 runs (4 corners and 20 mismatch samples, 625 s in all), the first planted circuit fault's four deadtime runs 124 s, the second fault's two model benches 747 s, and the drawn cell's own four deadtime runs 123 s. The same decks took 1.4 to 2.1 times the CPU of the CI run of af3bcda (17.0 minutes, 100.2 core-minutes), and the isolation runs (up to 12.1 minutes of one core) missed the 10-minute aim for a run; this is listed in `signoff/pending`. The whole run also took longer than the 30 minutes that CI aims at.

The mid-code isolation rows are unmet and listed in `signoff/pending`, with their cause in `doc/notes/isolation_ss_hot.md` and `doc/notes/driver_wiring.md`. The isolation figures carry about 0.07 ns of numerical spread (`doc/notes/simulator_options.md`). The channel's own row in `signoff/hd_chan.toml` stays open because signoff holds a row open while any block of its deck has no layout, and the pump, its clock and the PVDD detector are not drawn yet; its figure on the drawn channel is in the table. The startup bench of the same CI run also records peak PVDD source current (407, 355, 308 and 477 mA at tt, ss_cold, ss_hot and ff_cold; through the PVDD pins, with the gate-charge spikes that the board capacitor supplies, 848, 735, 628 and 1079 mA), cfn_margin_v (-0.187, -0.202, -0.159 and -0.230 V), click_v on disable (1.4 to 2.8 mV) and click_on_v, the output step on enable (0.98, 0.88, 0.84 and 1.09 V), which the mute ramp is meant to remove. The tone runs at 12 kHz, where the filter and earpiece pass 1.21 times the power that they pass at 6 kHz (`doc/notes/simulator_options.md`), and gives carrier_mhz = 1.536 at every corner. The loaded dead time is taken with the left channel at 59 ticks and the right at 5; the idle dead time of the earlier deck stays recorded by `benches/deadtime_idle.spice` (`make typical`).

The pump's DVDD hold was redrawn after `make sequence-corners` missed sequence_inrush (899 mA) and sequence_cfn_margin (-0.868 V) at ff_cold: it let go before the shifters had left their states from before DVDD (`doc/notes/pump_hold_trip.md`). The hold bench now holds the order at every corner, and `doc/crossings.md` gives it at 16 points.

The drawn channel covers 24,138 um2 (163.2 by 147.9 um, hd_chan.area_um2 from signoff), drawn by `layout/hd_chan.py` (`doc/hd_chan_layout.png`, `doc/notes/hd_chan_layout.md`). Its merged extraction holds 86 devices (1364 fingers from Magic) and 8.8 pF of wiring. The block benches' figures at the crossings of the specification's ranges are in `doc/crossings.md`.

## Model

The behavioural model (`doc/notes/model.md`) is real-number SystemVerilog driven by hd_pwm itself. It runs in Verilator rather than Icarus, because the dynamic-range tone is 51 million master clocks: Verilator takes about 20 s of one core for it, while Icarus 13 ran the same sources at 85 us a clock, over an hour. The model bench (`model/bench.py`, bench model) characterises the drawn channel's edge delays, dead times, body-diode drop and on-resistances and the pump's output resistance at its corner, runs the output deck on transistors, estimates the output network's noise with .noise, and then runs the model for 20 ms of settling and 0.5 s of a -60 dBFS 1 kHz tone. The output-network noise in dr_db is an estimate (13.9 nV A-weighted at tt), because ngspice has no periodic noise analysis. The figures are in `doc/datasheet.md`.

The logic bench checks hd_pwm against the model's own edge equations (`model/hd_pwm_edges.sv`) at every clock over a tone from the modulator at five offsets, every offset, clipping, the soft sequence, and en and pvdd_ok at every position of the carrier. The flow script times hd_pwm after routing at the slow and fast corners with a 5% derate.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). It is the project's sign-off and judges the benches against the specification's limits, which the project copies unchanged into `signoff/headdrive.limits.toml` and `signoff/hd_chan.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Two commands do all of the set-up and work on a fresh machine of this kind (ngspice 45, Icarus Verilog, Verilator, Magic, Netgen, KLayout and signoff installed, sky130A under `$PDK_ROOT`, and gdstk from PyPI):

| Command | What it does |
| --- | --- |
| `make typical` | builds the logic images and stimuli, then runs every whole-circuit bench at the typical corner side by side on the machine's cores, printing each bench's figures as it ends (5.7 minutes on 8 cores at af3bcda); it exits non-zero while a row misses at that corner, today isolation_16 at tt |
| `make test` | builds, draws and extracts the channel, runs the unit tests and the RTL bench, prints `signoff/pending`, then runs `signoff run` on `signoff/headdrive.toml` and `signoff/hd_chan.toml` |

`.ci/run` installs what it needs and calls `make test`. `make typical CORNER=ss_hot` runs another corner. The other targets:

| Target | What it does |
| --- | --- |
| `make layout`, `make extract` | the GDS of hd_chan from `layout/hd_chan.py`, then Magic's extraction with the parallel fingers merged (`layout/merge_fingers.py`) |
| `make settle` | one pass of the settled-state table `benches/settled.spice` at the four corners; two passes follow a change of the circuit (`doc/notes/settled_start.md`) |
| `make pvdd-corners`, `make sequence-corners`, `make isolation-corners` | the own rows that CI holds at fewer corners, at the others |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`doc/crossings.md`) |
| `make model`, `make flow` | the behavioural model's Verilator image and its -60 dBFS tone; hd_pwm through the ORFS flow |
| `make model-records`, `make datasheet-plots` | the model's long records (`doc/model_records.md`) and the datasheet's plots, from the model bench's folder of a sign-off run (`MODEL_RUN`) |
| `make layout-plot`, `make tone-codes` | the committed layout picture and the tone code files, each from its generator |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: hd_ls, hd_drv, hd_stage, hd_chan, hd_nov, hd_pump, hd_pdet, hd_top |
| layout/ | the gdstk script that draws hd_chan, the finger-merging script and the extraction configuration |
| rtl/ | hd_pwm, the asymmetric PWM generator |
| benches/ | ngspice decks, the shared board parts, the settled-state table and its generator, the logic recorder and d_cosim wrapper, measure.py, and the crossing runs |
| model/ | the third-order multi-bit modulator, the real-number model of the channels and the rail, its edge equations, its bench and its records, and the audio measurements |
| flow/ | the ORFS flow script of hd_pwm with its configuration and constraints |
| tests/ | unit tests, the RTL bench, the planted logic, circuit and layout faults, and the code files in tests/cases/ |
| doc/ | the datasheet with its plots and their script, the model records, the design review table, the crossing figures, the layout picture and the design notes |
| signoff/ | the two configurations, the copied limits and the pending list |

The logic runs in the transistor benches as a recorded stimulus. `benches/cosim/build.sh` runs hd_pwm in Icarus with the bench's code file and writes its outputs as PWL sources in `build/stim/`, which the deck replays through kit sc_hd buffers. The same RTL also runs inside ngspice through d_cosim (`benches/cosim_check.spice`). The whole-circuit decks do not use d_cosim, because Icarus cannot step back when ngspice rejects a time step, and the resulting errors void a run (see `doc/notes/cosim_rollback.md`). The logic's only input from the analog part is pvdd_ok from the PVDD-present detector hd_pdet. Every bench but two records it as high throughout, with PVDD up from the start. The two PVDD-order benches (pvdd_late, pvdd_drop) record it switching at a chosen time, and each fails its run unless the real detector in the transistor circuit switches inside the same sample window of the logic, so that the recorded logic is the one that the circuit would have made.
