# Behavioural model

## Design

The model is real-number SystemVerilog driven by hd_pwm itself (model/hd_model_top.sv). Each master clock, every channel (model/hd_channel_model.sv) integrates its output network over four steps of 2.54 ns, and the shared rail (model/hd_rail_model.sv) takes one step.

- Switch node. A PWM rise turns the NMOS off after rise_delay and the PMOS on rise_dead later; a fall does the same with fall_delay and fall_dead. With the PMOS on the node is PVDD less i R_on,p, with the NMOS on VNEG less i R_on,n. While both are off, the node's capacitance switch_pf carries the inductor current, C dv/dt = -i, so the node slews toward the other rail and the body diode holds it diode_v beyond that rail once it gets there. An edge is soft when the current has swung the node before the incoming device turns on, and hard when the device must pull it the rest of the way, which costs C times the remaining swing from the rail. Each step takes the node's exact mean over the step (piecewise linear), so edges keep their sub-tick timing.
- Jitter. Every PWM edge moves by its own Gaussian draw of jitter_ps rms, from an xorshift generator seeded through splitmix64, one stream a channel. The bench sets 10 ps rms, the master-clock jitter that the datasheet states as the input condition.
- Filter and earpiece. The 22 uH inductor with 0.25 ohm of DCR and the 50 mohm output pin, 4.2 kohm across it, the 1 uF capacitor with 10 mohm of ESR, and 32 ohm with 20 uH, as three state equations (inductor current, capacitor voltage, earpiece current).
- Rail. The regulator (50 mohm, 10 uF), with an optional sine ripple on its setting for the PSRR runs, carries the channels' PVDD current, and the double-bonded PVDD pin adds 25 mohm. The pump is a source of minus the board PVDD behind pump_rout, charging the 2.2 uF hold capacitor with both channels' VNEG current, and the channels' VNEG pin adds 50 mohm. The pump's own draw from the regulator is part of pump_rout, as benches/model_pump.spice measures it against the regulator's setting.

The model has no start-up: the pump is its full-size output resistance from the first clock, so figures are taken after 20 ms. It has no quiescent or gate-charge current, so it gives no power figure of its own.

The idle channel's edges move with the other channel's code and with VNEG through its own inductor current, which sets how far the node swings in the dead time. That is the mechanism that the isolation benches show (doc/notes/isolation_ss_hot.md). The gate drivers' own delays do not move with VNEG or PVDD in the model, and the model's isolation shift has not been compared with the transistor runs.

## Parameters

model/bench.py takes every parameter from transistor runs at the bench's own corner, through signoff's netlist of that corner.

| Parameter | Deck | Measured as |
| --- | --- | --- |
| rise_delay_ns, fall_delay_ns | benches/model_channel.spice | PWM source edge to the gate of the device turning off at its threshold (1 uA/um) |
| rise_dead_ns, fall_dead_ns | benches/model_channel.spice | that gate to the gate of the device turning on at its threshold |
| diode_v | benches/model_channel.spice | mean excursion of out beyond the rail over the dead time of the two hard edges |
| ron_p, ron_n | benches/model_channel.spice | mean pad-to-pad voltage over mean out-pin current, the left PMOS at 59 ticks and the right NMOS at 5 |
| switch_pf | benches/model_channel.spice | charge through the out pin over the 20% to 80% swing of the soft edges, over that swing; 9.45 pF at tt, against 4.3 pF of extracted wiring and 4.6 to 4.8 pF of the output devices held off |
| pump_rout | benches/model_pump.spice | regulator setting less the magnitude of VNEG, over the 66 mA load |

Every figure is the mean of three carriers of each channel of the loaded dead-time board (left at 59 ticks, right at 5), so each edge type is seen once hard and once soft.

## Simulator

The model runs in Verilator, because 20 ms of settling and 0.5 s of tone are 51 million master clocks. Verilator took 21 s of one core for them. Icarus Verilog 13 ran the same sources at 85 us a clock (200 carriers in 1.09 s), which would be over an hour for the tone. Both gave the same DC output to the last printed digit (1.458550259 V after 200 carriers at 59 ticks).

## Noise

ngspice has no periodic noise analysis, and a fully-on nfet_g5v0d10v5 gives negative thermal noise in .noise. benches/model_noise.spice therefore runs .noise on the filter and earpiece alone, behind a resistor of the mean characterised on-resistance, whose 4kTR is the switch's noise. Its A-weighted rms from 20 Hz to 20 kHz is added in power to the model's noise in dr_db and printed as network_noise_estimate_nv. It is an estimate; the earpiece's own 32 ohm is left in, which reads slightly high.

## Figures

model/bench.py prints, at every corner:

| Figure | Run |
| --- | --- |
| dr_db | -60 dBFS 1 kHz, 20 ms settling and 0.5 s recorded, 10 ps rms jitter, the network noise estimate added |
| crosstalk_db | 0 dBFS 1 kHz in one channel and 16,16 in the other, 5 ms and 0.1 s, the idle channel's 1 kHz component over the driven one's by a least-squares sine fit, the worse direction |
| thd_n_db | both channels at -1.5 dBFS 1 kHz, 5 ms and 0.1 s, A-weighted THD+N of the worse channel |
| psrr_db | both channels at 16,16 with 100 mVpp on the regulator at 217 Hz and at 1 kHz, the output component over the ripple amplitude, the worse case |
| step_agree_pct | the DC earpiece step across pair sums 23 to 25 and 39 to 41, model against transistors, in percent of the transistor step |
| step_timing_pct | the part of those steps that timing makes (each step less the step of the model with every delay and dead time at 0), model against transistors |

dr_db holds the modulator's noise, the jitter and the network's thermal noise estimate. It leaves out transistor noise, the pump's ripple (the pump is a resistance), the gate drivers' delay change with the rails and any clock spur.

The step deck (benches/model_steps.spice) runs two boards for 8 carriers from the model's own DC states, each channel's inductor started at its DC current and ripple phase, and takes each earpiece's DC from the mean switch-node voltage of the last 5 carriers. At tt the transistor steps are 107.90 and 107.84 mV and the model's 108.06 and 108.37 mV. Timing makes only about 1 mV of each step, because the changing edge's current stays within 2.3 mA of zero at these codes and moves that edge by 30 ps. So step_agree_pct, whose own row allows 10%, is met by a model with no timing at all (1.18% at tt, the steps of the untimed model of the same run against the transistor steps). step_timing_pct shows the timing itself (41% at tt: the model gives 0.77 and 0.76 mV where the transistors give 0.93 and 1.28 mV); the transistor step repeats to about 0.15 mV, about 15% of that share, so it is printed and gates nothing.
