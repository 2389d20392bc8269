# Behavioural model

## Design

The model is real-number SystemVerilog driven by hd_pwm itself (model/hd_model_top.sv). Each master clock, every channel (model/hd_channel_model.sv) integrates its output network over four steps of 2.54 ns, and the shared rail (model/hd_rail_model.sv) takes one step.

- Switch node. A PWM rise turns the NMOS off after rise_delay and the PMOS on rise_dead later; a fall does the same with fall_delay and fall_dead. With the PMOS on the node is PVDD less i R_on,p, with the NMOS on VNEG less i R_on,n. While both are off, the node is diode_v below VNEG when the inductor current leaves it and diode_v above PVDD when it enters, and the current stops at zero rather than reverse. Each step uses the node's mean over the step, so edges keep their sub-tick timing.
- Filter and earpiece. The 22 uH inductor with 0.25 ohm of DCR and the 50 mohm output pin, 4.2 kohm across it, the 1 uF capacitor with 10 mohm of ESR, and 32 ohm with 20 uH, as three state equations (inductor current, capacitor voltage, earpiece current).
- Rail. The regulator (50 mohm, 10 uF) carries the channels' PVDD current, and the double-bonded PVDD pin adds 25 mohm. The pump is a source of minus the board PVDD behind pump_rout, charging the 2.2 uF hold capacitor with both channels' VNEG current, and the channels' VNEG pin adds 50 mohm. The pump's own draw from the regulator is part of pump_rout, as benches/model_pump.spice measures it against the regulator's setting.

The model has no start-up: the pump is its full-size output resistance from the first clock, so figures are taken after 20 ms. It has no quiescent or gate-charge current and no node capacitance, so it gives no power figure of its own.

## Parameters

model/bench.py takes every parameter from transistor runs at the bench's own corner, through signoff's netlist of that corner.

| Parameter | Deck | Measured as |
| --- | --- | --- |
| rise_delay_ns, fall_delay_ns | benches/model_channel.spice | PWM source edge to the gate of the device turning off at its threshold (1 uA/um) |
| rise_dead_ns, fall_dead_ns | benches/model_channel.spice | that gate to the gate of the device turning on at its threshold |
| diode_v | benches/model_channel.spice | mean excursion of out beyond the rail over the dead time of the two hard edges |
| ron_p, ron_n | benches/model_channel.spice | mean pad-to-pad voltage over mean out-pin current, the left PMOS at 59 ticks and the right NMOS at 5 |
| pump_rout | benches/model_pump.spice | regulator setting less the magnitude of VNEG, over the 66 mA load |

Every figure is the mean of three carriers of each channel of the loaded dead-time board (left at 59 ticks, right at 5), so each edge type is seen once hard and once soft.

## Simulator

The model runs in Verilator, because 20 ms of settling and 0.5 s of tone are 51 million master clocks. Verilator took 21 s of one core for them. Icarus Verilog 13 ran the same sources at 85 us a clock (200 carriers in 1.09 s), which would be over an hour for the tone. Both gave the same DC output to the last printed digit (1.458550259 V after 200 carriers at 59 ticks).

## Noise

ngspice has no periodic noise analysis, and a fully-on nfet_g5v0d10v5 gives negative thermal noise in .noise. benches/model_noise.spice therefore runs .noise on the filter and earpiece alone, behind a resistor of the mean characterised on-resistance, whose 4kTR is the switch's noise. Its A-weighted rms from 20 Hz to 20 kHz is added in power to the model's noise in dr_db and printed as network_noise_estimate_nv. It is an estimate; the earpiece's own 32 ohm is left in, which reads slightly high.
