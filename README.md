# ikaheaddrive

ikaheaddrive is the stereo, ground-referenced class-D headphone output of a SKY130 mobile audio codec, designed at transistor level. Asymmetric PWM logic turns each pair of 64x sigma-delta codes into the two edges of one 1.536 MHz carrier. Two power channels (level shifter, break-before-make driver, g5v0d10v5 output stage) switch each output between PVDD and a negative rail, and one inverting charge pump on an external flying capacitor makes that rail, so the outputs swing about ground into 32 ohm earpieces.

```
 codes ──► hd_pwm (RTL, DVDD) ──pwm_l, off_l──► hd_chan L: hd_ls ─► hd_drv ─► hd_stage ─► OUTL ─ 22 uH ─┬─ 32 ohm
 clk 98.304 MHz      │        ──pwm_r, off_r──► hd_chan R (same)                         OUTR ─ ...      └─ 1 uF
 offset[4:0] ────────┤        ──pump_clk─────► hd_nov ─► hd_pump (S1..S4, shifters, interlock, soft segments)
 en, ramp ───────────┤        ──soft[1:0]────►            CFP ─ 1 uF ─ CFN     VNEGP ─┬─ 2.2 uF ─ GND
 pvdd_ok ◄───────────┘◄── hd_pdet (PVDD present) ◄── PVDD                        VNEG ─┘ (channels, joined at the capacitor)
```

With ramp high (its normal use) the pump starts at enable and the channels wait 80 carriers (52 us) for VNEG to settle, then each starts at its own carrier boundary with one carrier of mid code, half-way through its low phase, and stops at its own boundary on disable (`doc/notes/mute_ramp.md`).

## Results

The figures come from `signoff run` of both configurations in `.ci/run` on a fresh clone of commit f6fdd0d with an empty HOME, on 24 December, unless marked. That run failed one check: the patch of the planted fault sense_from_request no longer applied to the redrawn driver. With the patch refreshed, the CI run of commit 9019806 on a fresh clone passed (exit 0, both configurations SIGNOFF OPEN with every failure on the pending list, all five planted faults caught) and gave the same value for every row, and so did the CI runs of commits d910fae, 65dadeb and a5b81d2, except where marked; the CPU column is from the run of a5b81d2. The corners are those of the specification: tt (1.80 V, 27 C), ss_cold (1.65 V, -20 C), ss_hot (1.65 V, 85 C) and ff_cold (1.95 V, -20 C). The channel in every bench is the drawn hd_chan, extracted by Magic with its parallel fingers merged; the pump, its clock, the PVDD detector and the board logic drivers are schematics. signoff prints such a figure as "on the schematic", because not every block of the deck is drawn. CPU is the analysis time that ngspice printed for one run (`rusage time`) with eight runs at once, each on its own core.

| Row | Figure, unit | Limit | tt | ss_cold | ss_hot | ff_cold | Source | Bench, CPU a run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| output_positive | pos_v, V | at least 1.10 | 1.462 | 1.340 | 1.330 | 1.591 | extracted channel | output, 159 to 186 s |
| output_negative | neg_v, V | at least 1.10 | 1.363 | 1.249 | 1.220 | 1.497 | extracted channel | output |
| efficiency | eff_pct, % | at least 75 | 92.1 | | | | extracted channel | output |
| output_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.133 | -0.163 | -0.116 | -0.156 | extracted channel | output |
| output_stage_gate (own) | stage_gate_v, V | at most 5.0 | 4.558 | 4.384 | 4.327 | 4.942 | extracted channel | output |
| output_stage_drain (own) | stage_drain_v, V | at most 10.5 | 4.727 | 4.525 | 4.380 | 5.023 | extracted channel | output |
| output_pump_gate (own) | pump_gate_v, V | at most 5.0 | 3.685 | 3.387 | 3.345 | 4.043 | pump schematic | output |
| output_pump_drain (own) | pump_drain_v, V | at most 10.5 | 2.558 | 2.237 | 2.192 | 2.894 | pump schematic | output |
| isolation | shift_ns, ns | at most 0.5 | 0.119 | 0.347 | 0.366 | 0.047 | extracted channel (e) | isolation, three runs a corner, one after the other, 349 to 409 s each (e) |
| isolation_48 (own) | shift_ns, ns | at most 0.5 | 0.192 | | 0.436 | | extracted channel | isolation_48, 361 to 390 s |
| isolation_16 (own) | shift_ns, ns | at most 0.5 | **no figure (a)** | | | | extracted channel | isolation_16, 165 s to the stop |
| dead_time_min | min_ns, ns | at least 0.5 | 1.151 | 1.327 | 1.394 | 0.936 | extracted channel | deadtime, 20 to 24 s |
| dead_time_max | max_ns, ns | at most 4.0 | 1.255 | 1.448 | 1.682 | 0.963 | extracted channel | deadtime |
| dead_time_*_mismatch | min_ns, max_ns over 20 samples | as above | 1.149 to 1.169, 1.237 to 1.256 | | | | extracted channel | deadtime at tt |
| deadtime_stage_gate (own) | stage_gate_v, V | at most 5.0 | 4.827 | 4.718 | 4.601 | 4.929 | extracted channel | deadtime |
| deadtime_stage_drain (own) | stage_drain_v, V | at most 10.5 | 4.962 | 4.807 | 4.729 | 4.940 | extracted channel | deadtime |
| channel_dead_time_min (signoff/hd_chan.toml) | min_ns, ns | at least 0.5 | 1.163 | 1.324 | 1.380 | 0.932 | extracted channel | deadtime |
| dead_time_start (own) | min_ns, ns | at least 0.5 | 3.905 | 6.144 | 6.016 | 2.483 | extracted channel | deadtime_start |
| startup | t90_us, us | at most 150 | 31.8 | 32.7 | 34.1 | 28.6 | extracted channel | startup, 246 to 284 s |
| idle_power | power_mw, mW | at most 10 | 7.34 | | | | extracted channel | idle |
| function_typical, function | power_mw, mW | at least 10 | 28.88 | 24.28 | 23.57 | 34.60 | extracted channel | tone, 151 to 177 s |
| ramp_ready (own) | ready_us, us | at most 150 | 52.25 | 52.25 (b) | 52.25 (b) | 52.25 (b) | extracted channel | ramp, 452 s |
| ramp_click_on (own) | click_mv, mV | at most 1 | **1.886, unmet** | **1.809, unmet** (b) | **2.236, unmet** (b) | **2.535, unmet** (b) | extracted channel | ramp |
| disable click (own limit, outside CI) | click_mv, mV | at most 1 | **1.530, unmet** (g) | **2.061, unmet** (g) | **2.130, unmet** (g) | **2.116, unmet** (g) | extracted channel | ramp_off, 852 to 1015 s (g) |
| low_pvdd_inrush (own) | peak_ma, mA | at most 500 | 242.9 (c) | 319.8 | | | extracted channel | low_pvdd, 276 s |
| low_pvdd_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.174 (c) | -0.192 | | | extracted channel | low_pvdd |
| low_pvdd_dead_time (own) | dead_ns, ns | at least 0.5 | 1.79 (c) | 2.80 | | | extracted channel | low_pvdd |
| pvdd_late_inrush (own) | peak_ma, mA | at most 500 | 406.7 | 353.9 (c) | 308.1 (c) | 478.3 (c) | extracted channel | pvdd_late, 120 s |
| pvdd_late_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.166 | -0.193 (c) | -0.159 (c) | -0.198 (c) | extracted channel | pvdd_late |
| pvdd_drop_inrush (own) | peak_ma, mA | at most 500 | 241.8 | 59.2 (c) | 177.7 (c) | 383.2 (c) | extracted channel | pvdd_drop, 202 s |
| pvdd_drop_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.167 | -0.222 (c) | -0.187 (c) | -0.201 (c) | extracted channel | pvdd_drop |
| sequence_hold (own) | hold_peak_ua, uA | at most 1000 | 0.27 | | | | extracted channel | sequence, 82 s |
| sequence_inrush (own) | peak_ma, mA | at most 500 | 201 | | | | extracted channel | sequence |
| sequence_cfn_margin (own) | cfn_margin_v, V | at least -0.3 | -0.169 | | | | extracted channel | sequence |
| sequence_hold_margin (own) | margin_v, V | at least 0.1 | 0.245 | 0.152 | 0.250 | 0.264 | pump schematic (f) | hold, 3 s (f) |
| logic_bench, logic_reset | failures, unknown_outputs | 0 | 0, 0 (27461 checks) | | | | logic (RTL) | logic (Icarus) |
| drc, lvs, pex of hd_chan | | zero errors, match | pass, pass (86 devices, 7 ports), 9119 fF | | | | layout | signoff/hd_chan.toml |
| dynamic_range | dr_db, dB | at least 90 (stretch 95) | 99.9 | 99.9 | 99.9 | 99.9 | model with 10 ps rms edge jitter, network noise an estimate (d) | model, 360 to 422 s of its own CPU a corner, its decks one after the other |
| model_agreement | agree_pct, % | at most 2 | 0.35 | 0.31 | 0.69 | 0.23 | model against extracted channel (d) | model |
| model_step_agreement (own) | step_agree_pct, % | at most 10 | 0.48 | 0.60 | 0.74 | 0.32 | model against extracted channel (d) | model |
| step_timing_pct (printed) | the share of the steps that timing makes, model against transistors, % | none | 40.6 | 39.0 | 39.3 | 41.2 | model against extracted channel (d) | model |
| model_crosstalk (own, stretch) | crosstalk_db, dB | at most -70 | **-38.9** | **-38.8** | **-37.7** | **-39.9** | model (d) | model |
| model_thd_n (own, stretch) | thd_n_db, dB | at most -60 | **-35.6** | **-35.5** | **-34.2** | **-36.5** | model (d) | model |
| psrr_db (printed) | psrr_db, dB | none | -40.8 | -40.7 | -39.4 | -41.9 | model (d) | model |
| model_pump_rout (own) | rout_ohm, ohm | at most 1.8 at ss | | 1.421 | 1.652 | | pump schematic (f) | pump_rout, 46 to 49 s (f) |
| model_ron_p, model_ron_n (own) | ron_p_ohm, ron_n_ohm, ohm | at most 1.0 at ss_hot | | | 0.921, 0.904 | | extracted channel | model |
| setup_slack, hold_slack | ns | at least 0 | 3.887, 0.219 | | | | ORFS, slow and fast corners, 5% derate | flow |
| route_violations | violations | 0 | 0 | | | | ORFS, routed | flow |

(a) The isolation_16 run at tt stops at 7.4 us with ngspice's "Timestep too small" at the inner node of the PVDDP pin model, and gives no figure. The row was unmet before (0.735 ns at tt, CI of af3bcda) and stays listed in `signoff/pending`.

(b) From the decks of `make ramp-corners` (`sh benches/run_benches.sh` on the same configuration, `signoff sim` at each corner) on 24 December, with enable runs of 210 us where the deck now stops at 170 us (the tt click is the same in both).

(c) From `make pvdd-corners` decks and the low_pvdd runs (`signoff sim` at that corner) on 24 December, on the circuit of this commit, not from CI, which holds these own rows at one corner.

(d) From the CI runs of commits 65dadeb and a5b81d2 (25 December), which gave the same figures, on the model of commit de4b5d9 and with the pump deck of (f); the runs of de4b5d9 had given the same figures within one in the last digit shown. The stretch rows gate nothing and are listed in `signoff/pending`. The step row is met by a model with no timing at all (1.18% at tt), so step_timing_pct is printed beside it (`doc/notes/model.md`).

(e) From the CI runs of commits a984008, 65dadeb and a5b81d2 on a fresh clone (25 December), which gave the same figures, and so did `signoff sim` of the bench at each corner. The bench runs three boards of 42 us one after the other (`benches/isolation.py`): the left channel stepping from 32 to 59 ticks, the right stepping, and neither. It is one step, landing 1.95 us after the settled start. At the slow corners the figure moves with where the step lands, with the logic drivers and with the merged netlist, so it is one case and not the worst (listed as isolation_figure_spread). Each idle edge is compared with the same edge of the board without the step, from the step to 40 us after it. The board without the step moves its right channel's edges by 0.18 ns on its own at ss_hot, which the earlier comparison against the carriers before the step counted as movement (`doc/notes/isolation_window.md`). The bench also prints each run's own CPU (`left_cpu_s`, `right_cpu_s`, `still_cpu_s`): 343 to 397 s in the run of a5b81d2, 1054 to 1150 s a corner.

(f) From the CI runs of commits 65dadeb and a5b81d2 (25 December), which gave the same figures. The hold deck runs with bypass and looser absolute tolerances and the pump's output-resistance deck with reltol 3e-3, each checked against the default tolerances: the hold margins moved by 0.3 to 1.1 mV and the output resistance by 0.07% (`doc/notes/simulator_options.md`).

(g) The disable bench runs two boards over 160 us and stays outside CI. At tt from `make typical` on a fresh clone of 957a578, at the other corners from `signoff sim` of the same deck on that clone's build, 25 December, on the circuit of commit f6fdd0d. The runs of 24 December (`make ramp-corners`) had given 1.68, 2.03 and 2.33 mV at tt, ss_cold and ss_hot, and no figure at ff_cold, whose A-weighted peak then came inside the last 10 us of the record; the cause of the difference was not looked into.

The mute ramp starts each channel cleanly, but the click rows miss: the earpiece settles at each channel's mid-code DC offset, 1.6 to 2.5 mV, and the A-weighted click is that step. About 1.1 to 1.4 mV of the offset is (PVDD + VNEG)/2, the pump's droop under the gate drivers' self-load, and no untrimmed correction holds the rest of the spread. The third recorded attempt, a fade of the switching over 1024 carriers, gave 1.32 mV at tt (`make ramp-fade`, outside CI) and was not taken into the design (`doc/notes/mute_ramp.md`). With ramp low, as the specification's start-up row runs, the startup bench of the same CI run records click_on_v of 0.99, 0.89, 0.85 and 1.10 V and click_v on disable of 3.0, 4.3, 2.1 and 3.1 mV at tt, ss_cold, ss_hot and ff_cold, peak PVDD source current 406, 353, 308 and 476 mA, and cfn_margin_v -0.168, -0.194, -0.161 and -0.225 V. With ramp high the pump starts into channels that are off and draws 477 mA at tt in CI and 649 mA at ff_cold (b), which is listed.

Every g5v0d10v5 device stays inside its 5.0 V gate and 10.5 V drain rating at every corner. The margin is smallest at ff_cold, 4.93 to 4.94 V on the output NMOS gate, set by the hard edge, whose body diode holds the switch node about 1.05 V beyond PVDD through the dead time. The soft edges had overshot to 5.18 V before the gate senses of hd_drv were skewed 3:1 (`doc/notes/device_voltages.md`); the same change shortened every dead time by about 0.2 ns and brought the isolation steps down (0.088 ns at tt against 0.316 ns before).

The detector hd_pdet now releases at 1.15 to 1.31 V of PVDD, above the 1.16 V that the output PMOS needs at ss_cold (`doc/notes/low_pvdd.md`). The low_pvdd bench holds PVDD at 1.10 V, where nothing may switch, and then at 1.30 V. At 1.30 V and ss_cold the pump stalls with S4 on, with every row held; this is listed.

The modulator's out-of-band peak is -64.7 dB by the averaged spectrum that the architecture defines (16 Hann segments of 65536 codes), with one periodogram's highest bin, -57.9 dB, recorded beside it (`doc/notes/modulator_out_of_band.md`, `tests/test_modulator.py`).

## Run time

The CI run of a5b81d2 (25 December, fresh clone, empty HOME, nothing else on the machine) passed in 29.5 minutes on 8 cores, with 188.6 core-minutes of ngspice analysis summed over its 97 runs against the 240 that CI holds, and its longest run, the mute ramp's, took 452 s against the 10 minutes of one core that a run aims at. The run of 65dadeb ninety minutes earlier, with the same benches and the same figures, took 35.5 minutes and 226.7 core-minutes, its longest run 588 s: its runs were 5 to 40% slower on the same machine, so CI sits at its 30-minute aim with little to spare (listed as ci_run_time). Later that day the same decks ran two to four times slower on the same machine: two CI runs of b52f358 failed after 87 and 89 minutes, because the isolation bench's three boards passed its 60-minute time-out, and signoff/headdrive.toml now sets patience = 2, which doubles every run's time-out and changes no limit or figure (`doc/notes/ci_time_outs.md`). The CI run of 0c911ea, as slow, passed (exit 0) in 81 minutes, with 559 core-minutes over 97 runs and every figure of the table above the same to the digits shown; its longest run, the mute ramp's, took 1318 s. Every deck that CI runs prints its analysis time, and every run holds one core: the isolation bench runs its three boards one after the other, 1054 to 1150 s of its own CPU a corner and 73 core-minutes for the four, and the model bench runs its decks one after the other, 360 to 422 s a corner. The hold deck, 3 s a run against 90 to 240 s before, and the pump's output-resistance deck, 46 to 56 s against 92 to 120 s, run with looser tolerances that were checked against the defaults (f). signoff starts the specification's rows first, so the own rows with the longest runs (ramp, isolation_48, low_pvdd, pvdd_drop) start once the specification's benches have the cores; the set-up, build and unit and logic tests before the sign-off take about 4 minutes. The unit and logic tests run before the sign-off, because beside it they had slowed its runs by up to a third. CPU of the runs that the table does not give, from the run of a5b81d2: deadtime 24 runs (4 corners and 20 mismatch samples, 503 s in all), deadtime_start four runs 98 s, idle 25 s, the drawn cell's own four deadtime runs 155 s, the first circuit fault's four deadtime runs 75 s and the pump fault's two pump_rout runs 91 s.

The channel's own row in `signoff/hd_chan.toml` stays open because signoff holds a row open while any block of its deck has no layout, and the pump, its clock and the PVDD detector are not drawn yet; its figure on the drawn channel is in the table. The drawn channel covers 24,281 um2 (163.6 by 148.4 um, hd_chan.area_um2 from signoff), drawn by `layout/hd_chan.py` with taps on every side of every well and a gnd ring round its deep n-well (`doc/hd_chan_layout.png`, `doc/notes/hd_chan_layout.md`). Its merged extraction holds 86 devices (1364 fingers from Magic) and 9.1 pF of wiring. The block benches' figures at the crossings of the specification's ranges in `doc/crossings.md` are from the circuit before this change and were not run again.

## Model

The behavioural model (`doc/notes/model.md`) is real-number SystemVerilog driven by hd_pwm itself. It runs in Verilator rather than Icarus, because the dynamic-range tone is 51 million master clocks: Verilator takes about 20 s of one core for it, while Icarus 13 ran the same sources at 85 us a clock, over an hour. The model bench (`model/bench.py`, bench model) characterises the drawn channel's edge delays, dead times, body-diode drop, switch-node capacitance and on-resistances and the pump's output resistance at its corner, runs the output deck on transistors, and estimates the output network's noise with .noise. It then runs the model for the dynamic range (20 ms of settling and 0.5 s of a -60 dBFS 1 kHz tone, every PWM edge moved by 10 ps rms of master-clock jitter), for crosstalk, THD+N and PSRR (0.1 s each), and for the DC steps across pair sums 23 to 25 and 39 to 41, which `benches/model_steps.spice` runs on transistors from the model's own DC states. The dynamic range is set by the jitter: 114.8 dB at 0 ps, 99.9 dB at 10 ps, 90.5 dB at 30 ps and 80.1 dB at 100 ps at tt, so 90 dB allows 31.7 ps rms (`doc/model_records.md`). Crosstalk and THD+N are set by the pump's output resistance, which carries each channel's current into VNEG (architecture, Rail coupling); with the pump at 0.01 ohm THD+N would be -65.3 dB at -3 dBFS and -63.9 dB at 0 dBFS (`doc/model_records.md`). The figures are in `doc/datasheet.md`.

The logic bench checks hd_pwm against the edge equations of `model/hd_pwm_edges.sv` at every clock over a tone from the modulator at five offsets, every offset, clipping, the soft sequence, the mute ramp at three offsets and after a PVDD loss, reset with ramp low and high, and en and pvdd_ok at every position of the carrier. The model itself runs with ramp low, because its records start at once. The flow script times hd_pwm after routing at the slow and fast corners with a 5% derate.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). It is the project's sign-off and judges the benches against the specification's limits, which the project copies unchanged into `signoff/headdrive.limits.toml` and `signoff/hd_chan.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Two commands do all of the set-up and work on a fresh machine of this kind (ngspice 45, Icarus Verilog, Verilator, Magic, Netgen, KLayout and signoff installed, sky130A under `$PDK_ROOT`, and gdstk from PyPI):

| Command | What it does |
| --- | --- |
| `make typical` | builds the logic images and stimuli, draws and extracts the channel, then runs every whole-circuit bench at the typical corner side by side on the machine's cores, printing each bench's figures as it ends; it closes with a table of the rows that missed and the runs that gave no figure, and then exits non-zero (today isolation_16, with no figure, and ramp_click_on at tt; 25.9 minutes with JOBS=5 on a fresh clone of 957a578 with an empty HOME on 25 December, with nothing else on the machine, and 46.3 minutes with one job a core on a fresh clone of 17da7af that afternoon, when the machine was slower (its isolation boards took 666 to 1006 s against 343 to 397 s), with the same two misses) |
| `make test` | builds, draws and extracts the channel, prints `signoff/pending`, runs the unit tests and the RTL bench, then runs `signoff run` on `signoff/headdrive.toml` and `signoff/hd_chan.toml` side by side |

`.ci/run` installs what it needs and calls `make test`. `make typical CORNER=ss_hot` runs another corner. The other targets:

| Target | What it does |
| --- | --- |
| `make layout`, `make extract` | the GDS of hd_chan from `layout/hd_chan.py`, then Magic's extraction with the parallel fingers merged (`layout/merge_fingers.py`) |
| `make settle` | one pass of the settled-state table `benches/settled.spice` at the four corners; three passes follow a change of the circuit (`doc/notes/settled_start.md`) |
| `make pvdd-corners`, `make sequence-corners`, `make isolation-corners`, `make ramp-corners` | the own rows that CI holds at fewer corners, at the others; `make ramp-corners` also runs the disable bench at all four |
| `make ramp-fade` | the third click attempt at CORNER (default tt): the channels' switching faded in over 1024 carriers, an 800 us run of about 40 minutes of one core |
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
| benches/ | ngspice decks, the shared board parts, the settled-state table and its generator, the logic recorder and d_cosim wrapper, measure.py, the isolation bench's runner, and the crossing runs |
| model/ | the third-order multi-bit modulator, the real-number model of the channels and the rail, its edge equations, its bench and its records, and the audio measurements |
| flow/ | the ORFS flow script of hd_pwm with its configuration and constraints |
| tests/ | unit tests, the RTL bench, the planted logic, circuit and layout faults, and the code files in tests/cases/ |
| doc/ | the datasheet with its plots and their script, the model records, the design review table, the crossing figures, the layout picture and the design notes |
| signoff/ | the two configurations, the copied limits and the pending list |

The logic runs in the transistor benches as a recorded stimulus. `benches/cosim/build.sh` runs hd_pwm in Icarus with the bench's code file and writes its outputs as PWL sources in `build/stim/`, which the deck replays through kit sc_hd buffers. The same RTL also runs inside ngspice through d_cosim (`benches/cosim_check.spice`). The whole-circuit decks do not use d_cosim, because Icarus cannot step back when ngspice rejects a time step, and the resulting errors void a run (see `doc/notes/cosim_rollback.md`). The logic's only input from the analog part is pvdd_ok from the PVDD-present detector hd_pdet. Every bench but two records it as high throughout, with PVDD up from the start. The two PVDD-order benches (pvdd_late, pvdd_drop) record it switching at a chosen time, and each fails its run unless the real detector in the transistor circuit switches inside the same sample window of the logic, so that the recorded logic is the one that the circuit would have made.
