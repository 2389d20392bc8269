# ikaheaddrive datasheet

ikaheaddrive is the stereo, ground-referenced class-D headphone output of a SKY130 mobile audio codec. An asymmetric PWM generator turns each pair of 64x sigma-delta codes into the two edges of one 1.536 MHz carrier. Two power channels switch each output between PVDD and VNEG, and one inverting charge pump on an external flying capacitor makes VNEG near -PVDD, so the outputs swing about ground into 32 ohm earpieces through an external LC filter.

```
 codes ──► hd_pwm (RTL, DVDD) ──pwm_l, off_l──► hd_chan L: hd_ls ─► hd_drv ─► hd_stage ─► OUTL ─ 22 uH ─┬─ 32 ohm
 clk 98.304 MHz      │        ──pwm_r, off_r──► hd_chan R (same)                         OUTR ─ ...      └─ 1 uF
 offset[4:0] ────────┤        ──pump_clk─────► hd_nov ─► hd_pump (S1..S4, shifters, interlock, soft segments)
 en, ramp ───────────┤        ──soft[1:0]────►            CFP ─ 1 uF ─ CFN     VNEGP ─┬─ 2.2 uF ─ GND
 pvdd_ok ◄───────────┘◄── hd_pdet (PVDD present) ◄── PVDD                        VNEG ─┘ (channels, joined at the capacitor)
```
Full scale is 59 of 64 ticks high (modulation 0.84) and its negative is 5 ticks. The right channel runs the same carrier offset[4:0] ticks later, 16 by default, so its edges stay clear of the left channel's and of the pump's.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| dvdd, gnd | supply | 1.8 V core supply for the logic, the clock generator and the shifters' inputs; gnd is double bonded |
| pvdd | supply | channel power supply, double bonded |
| vneg | supply | channel negative rail, joined to vnegp at the hold capacitor |
| pvddp, gndp, vnegp | supply | the pump's own supply, ground and output, each double bonded |
| cfp, cfn | analog | 1 uF flying capacitor, double bonded |
| outl, outr | output | switch nodes to the LC filters |
| pwm_l, pwm_r, off_l, off_r, pump_clk, soft[1:0], en | input | from hd_pwm through kit sc_hd buffers; each channel has its own off |
| pvdd_ok | output | PVDD present, to hd_pwm |

hd_pwm (rtl/hd_pwm.sv) has clk, rst_n, en, ramp, pvdd_ok, offset[4:0], left_a[5:0], left_b[5:0], right_a[5:0], right_b[5:0], take, pwm_l, pwm_r, off_l, off_r, pump_clk, soft[1:0], clip and clip_clear. Each channel latches its pair at the start of its own carrier, and a code above 32 is used as 32 and sets the sticky clip flag.

| hd_pwm pin | Function |
| --- | --- |
| ramp | mute ramp, tied high in normal use: the channels stay off for 80 carriers (52 us) after enable while VNEG settles, then each starts at its own carrier boundary with one carrier of mid code; low, the channels switch from enable |
| off_l, off_r | each channel's off; a channel starts and stops at its own carrier boundary, the right one offset ticks after the left |

## Operating conditions

| Parameter | Range |
| --- | --- |
| PVDD, DVDD | 1.65 to 1.95 V, independent, either first |
| Temperature | -20 to 85 C |
| Master clock | 98.304 MHz (64 ticks a 1.536 MHz carrier, Fs 48 kHz), at most 10 ps rms edge jitter, which the dynamic range assumes; 90 dB allows 31.7 ps rms |
| Load | 32 ohm in series with 20 uH, through 22 uH (0.25 ohm DCR, Q 20 at 1.536 MHz) and 1 uF (10 mohm ESR) |
| Pump capacitors | 1 uF flying, 2.2 uF hold, each 10 mohm ESR and 0.4 nH ESL |
| Package | 1 nH and 50 mohm a bond wire; gnd, pvdd, pvddp, gndp, vnegp, cfp and cfn double bonded (0.5 nH, 25 mohm), as the benches' board has them |

Nothing is trimmed, so every figure is untrimmed.

## Figures

Every figure below comes from `signoff run` in `.ci/run` on a fresh clone of commit f6fdd0d, on 24 December, unless marked; the CI run of commit 9019806 gave the same value for every row. The corners are tt (1.80 V, 27 C), ss_cold (1.65 V, -20 C), ss_hot (1.65 V, 85 C) and ff_cold (1.95 V, -20 C). "Extracted" is the drawn channel, extracted by Magic with its parallel fingers merged, with the pump, its clock and the PVDD detector as schematics (signoff prints such a figure as "on the schematic"). At ss and ff the kit's g5v0d10v5 models scale the corner's threshold shift with the instance width, so a merged device takes the shift of its whole width rather than that of its fingers (10 um in the output stage): it runs slightly fast at ss and slightly slow at ff. The slow-corner isolation figures move most. "Model" is the real-number model with its parameters characterised on the same netlist at the same corner.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Output at 59 ticks, V | at least 1.10 (stretch 1.20) | 1.462 | 1.340 | 1.330 | 1.591 | extracted |
| Output at 5 ticks, magnitude, V | at least 1.10 (stretch 1.20) | 1.363 | 1.249 | 1.220 | 1.497 | extracted |
| Efficiency at 59 ticks, % | at least 75 | 92.1 | | | | extracted |
| Isolation, 32 to 59 ticks, over 40 us after the step, ns | at most 0.5 | 0.119 | 0.347 | 0.366 | 0.047 | extracted (e) |
| Isolation, 32 to 48 ticks, over 15 us after the step (own row), ns | at most 0.5 | 0.192 | | 0.436 | | extracted |
| Isolation, 32 to 16 ticks, over 15 us after the step (own row), ns | at most 0.5 | **no figure (a)** | | | | extracted |
| Dead time, shortest, ns | at least 0.5 | 1.151 | 1.327 | 1.394 | 0.936 | extracted |
| Dead time, longest, ns | at most 4.0 | 1.255 | 1.448 | 1.682 | 0.963 | extracted |
| Dead time over 20 mismatch samples, ns | 0.5 to 4.0 | 1.149 to 1.256 | | | | extracted |
| Dead time in the first carriers (own row), ns | at least 0.5 | 3.905 | 6.144 | 6.016 | 2.483 | extracted |
| Output device gate, largest \|Vgs\| or \|Vgd\| (own rows), V | at most 5.0 | 4.827 | 4.718 | 4.601 | 4.942 | extracted |
| Output device drain, largest \|Vds\| (own rows), V | at most 10.5 | 4.962 | 4.807 | 4.729 | 5.023 | extracted |
| Pump switch gate and drain, largest (own rows), V | 5.0, 10.5 | 3.685, 2.558 | 3.387, 2.237 | 3.345, 2.192 | 4.043, 2.894 | pump schematic |
| Start-up, enable to VNEG at 90%, us | at most 150 | 31.8 | 32.7 | 34.1 | 28.6 | extracted |
| Idle power, both channels at 32 ticks, mW | at most 10 | 7.34 | | | | extracted |
| Tone power into each earpiece, -1.5 dBFS, mW | at least 10 | 28.88 | 24.28 | 23.57 | 34.60 | extracted |
| Mute ramp, enable to the first carrier (own row), us | at most 150 | 52.25 | 52.25 (b) | 52.25 (b) | 52.25 (b) | extracted |
| Mute ramp, A-weighted click on enable (own row), mV | at most 1 | **1.89, unmet** | **1.81, unmet** (b) | **2.24, unmet** (b) | **2.54, unmet** (b) | extracted |
| Mute ramp, A-weighted click on disable, mV | at most 1 (own) | **1.53, unmet** (g) | **2.06, unmet** (g) | **2.13, unmet** (g) | **2.12, unmet** (g) | extracted |
| PVDD held at 1.10 V then 1.30 V: inrush, mA, CFN margin, V, dead time, ns (own rows) | 500, -0.3, 0.5 | 243, -0.174, 1.79 (c) | 320, -0.192, 2.80 | | | extracted |
| Dynamic range, A-weighted, -60 dBFS, 1 kHz, 10 ps rms clock jitter, dB | at least 90 (stretch 95) | 99.9 | 99.9 | 99.9 | 99.9 | model, with an estimated network noise (d) |
| Crosstalk, 0 dBFS 1 kHz into the idle channel (own stretch row), dB | at most -70 | **-38.9** | **-38.8** | **-37.7** | **-39.9** | model (d) |
| THD+N, A-weighted, both channels at -1.5 dBFS 1 kHz (own stretch row), dB | at most -60 | **-35.6** | **-35.5** | **-34.2** | **-36.5** | model (d) |
| PSRR, 100 mVpp on PVDD, worse of 217 Hz and 1 kHz, idle output, dB | none | -40.8 | -40.7 | -39.4 | -41.9 | model (d) |
| Model against transistors at 59 and 5 ticks, % | at most 2 | 0.35 | 0.31 | 0.69 | 0.23 | model and extracted (d) |
| Model against transistors, DC steps across pair sums 23 to 25 and 39 to 41 (own row), % | at most 10 | 0.48 | 0.60 | 0.74 | 0.32 | model and extracted (d) |
| Pump output resistance at 66 mA (own row), ohm | at most 1.8 at ss | 1.389 | 1.421 | 1.652 | 1.228 | pump schematic (f) |
| Output PMOS, NMOS on-resistance (own rows), ohm | at most 1.0 at ss_hot | 0.702, 0.682 | 0.691, 0.641 | 0.921, 0.904 | 0.548, 0.544 | extracted |
| CFN below VNEGP at 5 ticks (own row), V | at least -0.3 | -0.133 | -0.163 | -0.116 | -0.156 | extracted |
| Pump hold margin over its shifters (own row), V | at least 0.1 | 0.245 | 0.152 | 0.250 | 0.264 | pump schematic (f) |
| PVDD late, inrush, mA, and CFN margin, V (own rows) | 500, -0.3 | 407, -0.166 | 354, -0.193 (c) | 308, -0.159 (c) | 478, -0.198 (c) | extracted |
| PVDD dropout, inrush, mA, and CFN margin, V (own rows) | 500, -0.3 | 242, -0.167 | 59, -0.222 (c) | 178, -0.187 (c) | 383, -0.201 (c) | extracted |
| DVDD late, hold current, uA (own row) | at most 1000 | 0.27 | | | | extracted |
| DVDD late, inrush, mA, and CFN margin, V (own rows) | 500, -0.3 | 201, -0.169 | | | | extracted |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | RTL (Icarus) |
| Setup slack, hold slack at 98.304 MHz, ns | at least 0 | 3.887, 0.219 | | | | ORFS flow, slow and fast corners, 5% derate |
| Routed DRC and antenna violations | 0 | 0 | | | | ORFS flow |

(a) ngspice stops the run at 7.4 us with "Timestep too small" at the PVDDP pin model. The row was 0.735 ns at tt, unmet, in the CI run of commit af3bcda.

(b) From the decks of `make ramp-corners` on 24 December (doc/notes/mute_ramp.md).

(c) From `signoff sim` of those decks on 24 December, on the circuit of commit f6fdd0d; CI holds these own rows at one corner. The sequence rows at the other corners were not run again after the redraw.

(d) From the CI runs of commits 65dadeb and a5b81d2 on 25 December, which gave the same figures, on the model of commit de4b5d9 and with the pump deck of (f); the runs of de4b5d9 had given the same figures within one in the last digit shown.

(e) From the CI runs of commits a984008, 65dadeb and a5b81d2 on 25 December, on the circuit of commit f6fdd0d, which gave the same figures, as did `signoff sim` of the bench at each corner. Each idle edge is compared with the same edge of the board without the step, from the step to 40 us after it (doc/notes/isolation_window.md). It is one step, landing 1.95 us after the settled start. At the slow corners the figure moves with where the step lands, with the logic drivers and with the merged netlist, so it is one case and not the worst.

(f) From the CI runs of commits 65dadeb and a5b81d2 on 25 December, which gave the same figures. The hold deck runs with bypass and looser absolute tolerances and the pump's output-resistance deck with reltol 3e-3, each checked against the default tolerances: the hold margins moved by 0.3 to 1.1 mV and the output resistance by 0.07% (doc/notes/simulator_options.md).

(g) From the disable deck on 25 December: at tt from `make typical` on a fresh clone of commit 957a578, at the other corners from `signoff sim` on that clone's build, on the circuit of commit f6fdd0d.

The unmet rows and every open item are listed in `signoff/pending`. The click of the mute ramp is the step of each channel's mid-code DC offset, 1.6 to 2.5 mV, of which 1.1 to 1.4 mV is the pump's droop under the gate drivers' self-load; the start itself puts no current step on the filter. With ramp low the enable step is 0.85 to 1.10 V (startup bench, click_on_v).

The output-network noise in the dynamic range is an estimate: ngspice has no periodic noise analysis, so .noise of the filter and earpiece behind the characterised on-resistance (its 4kTR) gives 13.9 nV A-weighted at tt and 12.8 to 15.2 nV at the other corners, far below the model's noise at -60 dBFS. The dynamic range is set by the master clock's jitter: 114.8 dB with none, 99.9 dB at the 10 ps rms of the operating conditions, 90.5 dB at 30 ps and 80.1 dB at 100 ps at tt. It holds the modulator's noise, the jitter and the network estimate. It leaves out the transistors' noise in transient, the pump's ripple (the model's pump is a resistance), the gate drivers' delay change with the rails and any spur of the clock.

Crosstalk and THD+N are the rail coupling of the architecture: an open-loop stage puts out D PVDD + (1 - D) VNEG, and the pump's 1.2 to 1.7 ohm output resistance carries each channel's current into VNEG. Crosstalk is -39.1 dB from 100 Hz to 500 Hz and rises to -24.9 dB at 20 kHz, where the filter capacitor's current adds to the load's. With the pump at 0.01 ohm, THD+N would be -65.3 dB at -3 dBFS; the rail's share is -37.1 dB there (`doc/model_records.md`). The cure, two-sided rail regulation, is a design study not started (design review R30 to R32). PSRR at mid code is set by how closely VNEG follows -PVDD through the pump and hold capacitor: -53.0 dB at 217 Hz and -40.8 dB at 1 kHz at tt.

## Model parameters

The model bench characterises these at every corner on the extracted channel and the pump schematic (`doc/notes/model.md`).

| Parameter | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| PWM rise to NMOS gate off, ns | 3.750 | 4.357 | 4.948 | 2.972 |
| Dead time at the rising edge, ns | 1.175 | 1.374 | 1.489 | 0.948 |
| PWM fall to PMOS gate off, ns | 3.370 | 4.090 | 4.395 | 2.723 |
| Dead time at the falling edge, ns | 1.223 | 1.411 | 1.630 | 0.957 |
| Body-diode excursion over the dead time, V | 0.857 | 0.901 | 0.885 | 0.846 |
| Transistor output at 59 / 5 ticks, V | 1.462 / 1.363 | 1.340 / 1.249 | 1.329 / 1.220 | 1.591 / 1.497 |
| Switch-node capacitance, pF | 9.49 | 9.64 | 9.80 | 9.31 |
| Model output at 59 / 5 ticks, V | 1.458 / 1.368 | 1.336 / 1.251 | 1.324 / 1.229 | 1.590 / 1.501 |

## Model records

The records that are too long for CI run the model with the parameters characterised at tt (`make model-records` on the model bench folder of a `signoff sim` at tt of commit de4b5d9, results in `doc/model_records.md`), with 10 ps rms jitter unless stated.

| Figure | Value at tt |
| --- | --- |
| THD+N, A-weighted, at -60 / -40 / -30 / -10 / 0 dBFS, dB | -39.9 / -59.7 / -63.0 / -44.0 / -34.0 |
| THD+N with the pump at 0.01 ohm, same levels, dB | -39.9 / -59.9 / -69.9 / -77.7 / -63.9 |
| Crosstalk at 100 Hz / 1 kHz / 5 kHz / 10 kHz / 20 kHz, dB | -39.1 / -38.9 / -36.0 / -31.8 / -24.9 |
| Dynamic range at 0 / 10 / 30 / 100 ps rms jitter, dB | 114.8 / 99.9 / 90.5 / 80.1 |
| Dynamic range over every channel offset from 0 to 31, dB | 99.87 to 99.90 |

Below -40 dBFS THD+N is the noise floor that the jitter sets. Above it the pump's output resistance sets the distortion: it drops only the negative half of the swing (1.458 V at 59 ticks against 1.368 V at 5 in the model at tt), which gives even order. The soft-to-hard change of one edge near pair sums of 24 and 40 moves the output by about 1 mV on transistors and in the model (the step rows above), so it adds little.

The modulator's out-of-band noise peak is the highest bin from 24.05 kHz to the Nyquist frequency of the averaged power spectra of 16 non-overlapping Hann-windowed segments of 65536 codes at 3.072 MHz (46.875 Hz bins, 0 dB a full-scale sine on one bin). It is -64.7 dB for a full-scale tone at 984.4 Hz and -64.5 dB at 6046.9 Hz, against the specification's -60 dB (`python3 model/modulator.py figures --bin 21` and `--bin 129`, 24 December). The highest out-of-band bin of one 65536-point Hann periodogram of the same codes is -57.9 and -57.2 dB, a draw about 10 dB above the noise mean, which is recorded beside the figure and is not the specified reading.

## Area

| Block | Area, mm2 | Source |
| --- | --- | --- |
| hd_chan, each of two | 0.0243 (163.6 by 148.4 um) | drawn, hd_chan.area_um2 from signoff |
| hd_pump | 0.41 | estimate: device area 0.238 mm2 times 1.71, the drawn channel's ratio of cell to device area |
| hd_nov, hd_pdet | under 0.001 | estimate from their kit cells and devices |
| On-chip decoupling | 3.10 (5.2 nF of MIM) | estimate from the MIM capacitors of hd_top: 1 nF on each channel rail, 2 nF on each pump rail, 0.2 nF on DVDD |

Device area is each MOSFET's gate area plus its drain and source areas. The MIM capacitors lie between metal 3 and metal 4, so they can be placed over the pump and the channels; side by side the IP would take about 3.6 mm2, and with the capacitors over the devices about 3.1 mm2. hd_pwm is 482 kit cells in a core of about 100 by 100 um from the ORFS flow.

## Plots

The plots are made by `doc/plots.py` (`make datasheet-plots`) from the runs that each caption names, all of the circuit of commit 55e5892 and not made again since, and `doc/hd_chan_layout.png` by `make layout-plot` from the redrawn channel.

- `doc/datasheet_output.png`: DC output against code at tt, from model DC runs, with the two transistor points of the output bench.
- `doc/datasheet_efficiency.png`: efficiency against output power at tt, an estimate from the model's DC points with the idle bench's 7.7 mW and the conduction and pump losses added, against the transistor point of 91.9% at 59 ticks, where the estimate reads 91.5%. The pump's loss is charged on each channel's current while its NMOS is on, so the codes below mid-scale, which the pump carries, are the less efficient.
- `doc/datasheet_vneg_startup.png`: VNEG after enable at tt on transistors, a rerun of the start-up bench's run folder with its waveform written.
- `doc/datasheet_spectrum.png`: the model's spectrum at -60 dBFS and 1 kHz at tt.
- `doc/hd_chan_layout.png`: the drawn channel.
