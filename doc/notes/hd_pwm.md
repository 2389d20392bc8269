# hd_pwm, the asymmetric PWM generator

hd_pwm turns two modulator codes into one pulse per channel and carrier, the asymmetric PWM of section III.2 of "A Stereo Audio DAC with Asymmetric PWM Power Amplifier". The first code of a pair sets the rising edge and the second the falling edge, so the modulator runs at 3.072 MHz while each output switches at 1.536 MHz. The block also makes the pump clock, the soft-start steps of the pump and the off signal of both channels. It runs on the 98.304 MHz master clock, and one carrier is 64 ticks (651 ns).

## Ports

| Port | Dir | Width | Function |
| --- | --- | --- | --- |
| clk | in | 1 | 98.304 MHz master clock |
| rst_n | in | 1 | asynchronous reset, active low |
| en | in | 1 | enable, takes effect at the next carrier boundary |
| ramp | in | 1 | mute ramp, tied high in normal use; sampled with en |
| pvdd_ok | in | 1 | PVDD present, from hd_pdet; asynchronous, low acts as en low |
| offset | in | 5 | right carrier delay k in ticks, 0 to 31 (16 in the benches) |
| left_a, left_b | in | 6 | left pair, codes 0 to 32 |
| right_a, right_b | in | 6 | right pair, codes 0 to 32 |
| take | out | 1 | high for the clock of tick 0 of the left carrier |
| pwm_l, pwm_r | out | 1 | channel pulses |
| off_l, off_r | out | 1 each | high while a channel is stopped, turn off both of its output devices |
| pump_clk | out | 1 | pump clock, high for ticks 8 to 39 |
| soft | out | 2 | pump segment size (thermometer) |
| clip | out | 1 | sticky, set by a code above 32 |
| clip_clear | in | 1 | synchronous clear of clip |

Every output comes straight from a flip-flop, and reset gives off_l = off_r = 1 with every other output low.

## Carrier timing

Tick 0 starts the left carrier. With the pair (h_a, h_b), pwm_l is high from tick 32 - h_a up to tick 32 + h_b, so the pulse is h_a + h_b ticks wide. The right channel runs the same pattern on its own pair, k ticks later. A pair of (0, 0) gives no pulse and (32, 32) keeps the output high. Mid-scale is (16, 16), full scale (29, 30) and its negative (2, 3).

| Tick | Event |
| --- | --- |
| 0 | left carrier starts, take is high, a change of en takes effect, soft steps |
| 8 | pump_clk rises |
| k | right carrier starts |
| 32 - h_a | pwm_l rises |
| 32 + h_b | pwm_l falls (at 64, not in this carrier) |
| 40 | pump_clk falls |
| 62 | the pairs, offset and en are sampled, and whether PVDD was present since the last sample |
| 63 | the left pair is loaded for the next carrier |

The right pair is loaded at tick k - 1. We sample at tick 62 and load one tick ahead so that every output flop is fed from state alone, with no path from an input pin to an output.

For the code source this means that a pair must be held from the clock at which it sees take high until the next take. A pair presented after take n is played by the left carrier that starts with take n + 1 and by the right carrier that starts k ticks later. After reset the first take comes 64 clocks after rst_n rises, and that carrier plays the pair presented during reset.

A code above 32 compares exactly like 32, so codes are held as they come and only the clip flag records them. clip is set at the sample tick. clip_clear clears it at the next clock, but a new clip in the same clock wins.

The idle edges with k = 16 fall at ticks 16 and 48 (left), 32 and 0 (right) and 8 and 40 (pump).

## Enable and soft start

While en is low, off is high, both channels and the pump clock are low and soft is 00. take keeps running, so a code source keeps its pace. When en is sampled high, off falls at the next tick 0 together with take, the pump clock runs from that carrier, and soft steps as below. pwm_r stays low until the right channel's first whole carrier starts at tick k.

| Carriers since enable | soft | Pump segment |
| --- | --- | --- |
| 0 to SOFT_QUARTER_START - 1 (0 to 23) | 00 | 1/16 |
| SOFT_QUARTER_START to SOFT_FULL_START - 1 (24 to 47) | 01 | 1/4 |
| SOFT_FULL_START (48) on | 11 | full size |

### Mute ramp

With ramp high the pump starts at enable as above, but both channels stay off for READY_CARRIERS (80) carriers while VNEG settles. Each channel then starts at its own carrier boundary, the left at tick 0 and the right at tick k, and plays one carrier of (16, 16) whatever its codes; its codes play from the next carrier. A mid-code carrier starts half-way through its low phase, where the steady inductor current passes its mean, so the filter starts on its steady state (doc/notes/mute_ramp.md). The codec holds its codes at mid scale until the channels have started, 52 us after enable, and then fades in.

In both modes each channel stops at its own carrier boundary when en is taken low or PVDD is lost, the right channel k ticks after the left and the pump, so each stops at the same point of its carrier as it started. The right channel's last k ticks run on the hold capacitor. With ramp low the channels start at the first carrier after enable, as the specification's start-up row states, the right channel at its first whole carrier.

ramp is sampled with en, so it should be set before enable and held. The model's edge equations (model/hd_pwm_edges.sv) give channel_running, channel_start and played_code for the sequence, and the logic bench checks it at offsets 16, 0 and 31, after a PVDD loss while the channels wait, and from reset.

### PVDD presence

pvdd_ok comes from the PVDD-present detector hd_pdet and is asynchronous, so it passes a two-flop synchronizer. A flag records any clock since the last sample at which the synchronized pvdd_ok was low, and the sample takes en as `en && pvdd_ok && !lost`. A missing PVDD therefore acts exactly as en low at the next tick 0, however short it was: the channels and the pump stop and the soft count returns to 00. Once PVDD is back for a whole sample window, the next tick 0 starts the enable sequence again from 00 (design review case C1). Through reset the synchronizer reads PVDD as present; it shows the real pin two clocks later, long before the first sample.

The two counts are parameters, to be set from the pump's start-up runs. SOFT_QUARTER_START must not exceed SOFT_FULL_START. Taking en low stops everything at the next tick 0, which can cut a right pulse short while off is already high. The next enable starts the sequence again at 00.

Points to note in use:

- en, offset and the codes are sampled without a synchronizer, so they must come from logic clocked by clk. An asynchronous pin needs a two-flop synchronizer ahead of hd_pwm.
- A change of offset reaches the right channel at the next sample, so one right carrier is shortened or stretched.
- `soft` is a keyword from SystemVerilog 2012 on, so hd_pwm.sv and every file that connects it are wrapped in `` `begin_keywords "1800-2009" ``. Icarus, Verilator and Yosys with read_slang accept this.

## Registers

| Register | Bits | Function |
| --- | --- | --- |
| tick | 6 | left carrier position |
| tick_r | 6 | right carrier position, restarted at tick k |
| hold_left_a ... hold_right_b | 4 x 6 | pairs sampled at tick 62 |
| use_left_a, use_left_b | 2 x 6 | left pair being played |
| use_right_a, use_right_b | 2 x 6 | right pair being played |
| hold_offset, hold_en | 5, 1 | offset and en sampled at tick 62 |
| pvdd_sync, pvdd_lost | 2, 1 | pvdd_ok synchronizer, and PVDD seen missing since the last sample |
| hold_ramp | 1 | ramp sampled at tick 62 |
| run, run_l, run_r, start_l | 4 | pump enabled, each channel switching, first carrier of the left channel after a mute ramp |
| carriers | 7 | carriers since enable, saturating at READY_CARRIERS + 1 |
| take, pwm_l, pwm_r, off_l, off_r, pump_clk, soft, clip | 10 | outputs |

Yosys (read_slang, synth) maps the block to 85 flip-flops and no latches, and `verilator --lint-only -Wall rtl/hd_pwm.sv` prints no warning.

## Testbench

tests/rtl/hd_pwm_tb.sv drives hd_pwm like a code source and reads every output half a clock after it changes. It is run by `sh tests/rtl/run.sh`, which compiles with `iverilog -g2012` into build/rtl and exits non-zero on any failure. With `--report` it exits 0 whenever the bench completes, because signoff judges the printed figures failures and unknown_outputs (bench logic in build/work/logic.toml).

| Group | Checks |
| --- | --- |
| Edges | rising and falling tick and pulse width of both channels for (16,16), (29,30), (2,3), (0,0), (32,32), (0,32), (10,27) and (27,10) at offsets 0, 8, 16 and 31, with different pairs on the two channels |
| Pump and take | pump_clk edges at ticks 8 and 40, one take a carrier |
| Clipping | 33 and 63 on each of the four inputs play as 32, set clip, clip stays set, clip_clear clears it |
| Sequence | quiet while disabled, enable and disable only at take, the right channel starting and stopping at tick k, soft at every carrier up to 51, restart at 00 |
| Mute ramp | at offsets 16, 0 and 31: both channels off and the pump running for 80 carriers, a mid-code first carrier on each channel at its own boundary, the codes from the next, each channel stopping at its own boundary; a PVDD loss while waiting restarts the count |
| Reset | reset values with ramp low and high, asynchronous reset in mid carrier, first enabled carrier 64 clocks after reset, with ramp high the pump at clock 72 and the channels 80 carriers later |
| Unknowns | every output checked for x or z at every clock from reset on |

Besides these directed checks, a reference model built from the package equations predicts every output at every clock, and each carrier is judged against it. `sh tests/rtl/run.sh` on 24 December gave `27461 passed, 0 failed`, with failures = 0 and unknown_outputs = 0. The fault tests/rtl/faults/swapped_pair.patch swaps the left pair and makes 1115 checks fail, and tests/rtl/faults/ramp_early_release.patch releases the channels at carrier 48 and makes 412 fail.

## Cosimulation in ngspice

benches/cosim/hd_pwm_cosim.sv wraps hd_pwm for d_cosim with Icarus (simulation="ivlng"). It has one input vector and one output vector, whose ranges ascend so that element i is d_cosim's port i.

| Vector | Elements |
| --- | --- |
| control[0:1] | rst_n, en |
| status[0:7] | pwm_l, pwm_r, off_l, pump_clk, soft[1], soft[0], clip, take (ramp tied low) |

The wrapper makes the 98.304 MHz clock itself. A clock from ngspice would put four breakpoints a tick into every transistor run, and on the hook alone it took 2.4 times the CPU (table below). No transistor sees clk, so nothing is lost.

The wrapper also holds a code player. It reads a text file with one carrier a line (left_a left_b right_a right_b), skips lines starting with #, moves to the next line on each take, and holds mid-scale after the last line with a message in the log. The file and the offset come as sim_args plusargs, `+codes:PATH` and `+offset:16` (the default). clip_clear is tied low. The plusargs use a colon because ngspice's parser reads `=` inside sim_args as a parameter. A deck names the image and the file through $ROOT:

```
Alogic [rst_d en_d] [pwm_l_d pwm_r_d off_d pump_clk_d soft1_d soft0_d clip_d take_d] hd_pwm_logic
.model hd_pwm_logic d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/cosim/hd_pwm_cosim.vvp" "+codes:$ROOT/tests/cases/cosim_check_codes.txt" "+offset:16"]
```

rst_n and en enter through an adc_bridge whose in_low and in_high are both DVDD/2, and each output leaves through a dac_bridge (0.2 ns edges) and a sky130_fd_sc_hd__buf_4 on DVDD. `sh benches/cosim/build.sh` compiles the image to build/cosim/hd_pwm_cosim.vvp, which must exist before any deck that uses it. libvvp runs once per process, so a deck with the logic cannot run a second transient or a reset.

benches/cosim_check.spice plays tests/cases/cosim_check_codes.txt for 4.2 us and reads carrier 3, which plays (10, 27) left and (2, 5) right. Edges are read at DVDD/2 after the buffers and given in ticks from the rise of take.

| Figure | Expected | tt | ss_hot |
| --- | --- | --- | --- |
| carrier_mhz | 1.536 | 1.536 | 1.536 |
| take_mhz | 1.536 | 1.536 | 1.536 |
| off_tick | 0 | 0.004 | 0.004 |
| pump_rise_tick, pump_fall_tick | 8, 40 | 8.000, 40.004 | 8.000, 40.005 |
| rise_tick_l, fall_tick_l | 22, 59 | 22.000, 59.004 | 22.000, 59.005 |
| pulse_ticks_l | 37 | 37.004 | 37.005 |
| step_ticks_l | 1 | 1.000 | 1.000 |
| rise_tick_r, fall_tick_r | 46, 53 | 46.000, 53.004 | 46.000, 53.005 |
| pulse_ticks_r | 7 | 7.004 | 7.005 |

The deck has no PVDD, so a specification row on it must say so in its reason.

CPU of the hook alone, one core, measured with `time` on the tt deck from `signoff sim` lengthened to 40 us (maximum step 1 ns):

| Run | Time points | CPU per simulated us |
| --- | --- | --- |
| d_cosim and bridges, clock inside | 43,011 | 0.02 to 0.03 s |
| with the five buf_4 | 51,116 | 0.35 s |
| with the five buf_4, clock from ngspice | 119,624 | 0.88 s |

Against the whole-circuit estimate of about 2 s a simulated microsecond, the hook adds about 1% and the buffers are part of the circuit anyway.
