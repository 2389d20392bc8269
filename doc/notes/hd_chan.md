# hd_chan design notes

## Design

One channel is two hd_ls shifters (pwm and off), a DVDD hold, hd_drv and hd_stage. Every device in the PVDD to VNEG span is a g5v0d10v5 at L = 0.5 unless noted, with its NMOS body at VNEG (isolated p-well) and its PMOS body at PVDD.

- hd_ls moves 0..DVDD to 0..PVDD with a PMOS latch, then to VNEG..PVDD with an NMOS latch whose devices sit on series NMOS gated from the 0..PVDD stage. It has no static current.
- hd_drv forms a PMOS request (NAND of in, not off and the NMOS gate sensed off) and an NMOS request (NOR of in, off and the PMOS gate sensed on). Each request drives its gate through four tapered inverters. The sense inverters are skewed toward the off side of each gate, so a device can only be asked on after the other gate has nearly reached its threshold, whatever state the shifters hold.
- The hold compares DVDD against a long PMOS load in the PVDD domain, moves the result into a small VNEG latch and ORs it with off. Until DVDD reaches about 1.2 V both output devices stay off.
- hd_stage is 9.2 mm of PMOS (920 fingers of 10 um) and 3.0 mm of NMOS (300 fingers of 10 um).

Junction areas use 0.29 um of diffusion per side of each finger, with shared strips counted once (ad = as = 0.29 W, pd = ps = W + 0.58 nf, or 2 W + 0.58 for one finger). The simulated channel is the drawn one (doc/notes/hd_chan_layout.md), whose extraction replaces them, and the schematic no longer carries estimated wire loads.

| Port | Domain | Function |
| --- | --- | --- |
| in | 0..DVDD | high turns the PMOS on (out at PVDD) |
| off | 0..DVDD | high turns both output devices off |
| out | VNEG..PVDD | switch node |
| dvdd, gnd | core | shifter inputs, hold detector |
| pvdd, vneg | power | driver and output stage |

## Results

The deadtime rows below come from the first version of the bench, in which a board supply at -PVDD stood in for the pump. The bench now runs hd_chan inside hd_top with the pump, and its figures are in the README. Dead time is taken at the output gates between the two threshold crossings, with each threshold the gate-source voltage at 1 uA/um and 2 PVDD of drain voltage, found in the same deck.

| Bench | Corner | Figures |
| --- | --- | --- |
| ls | tt | delay_rise_ns 1.00, delay_fall_ns 0.74, at VNEG = 0: 1.94 and 0.86 |
| ls | ss_cold | delay_rise_ns 1.27, delay_fall_ns 1.02, at VNEG = 0: 2.93 and 1.17 |
| ls | ss_hot | delay_rise_ns 1.39, delay_fall_ns 1.02, at VNEG = 0: 2.86 and 1.27 |
| ls | ff_cold | delay_rise_ns 0.75, delay_fall_ns 0.56, at VNEG = 0: 1.34 and 0.62 |
| drv | tt | ron 0.70 / 0.68 ohm (P / N), gate edges 0.83 to 1.41 ns, dead 1.05 / 1.08 ns, hold release 1.24 V |
| drv | ss_cold | ron 0.68 / 0.64 ohm, gate edges 0.81 to 1.45 ns, dead 1.24 / 1.26 ns, hold release 1.19 V |
| drv | ss_hot | ron 0.91 / 0.90 ohm, gate edges 1.03 to 1.76 ns, dead 1.36 / 1.49 ns, hold release 1.17 V |
| drv | ff_cold | ron 0.55 / 0.54 ohm, gate edges 0.69 to 1.20 ns, dead 0.87 / 0.83 ns, hold release 1.29 V |
| deadtime | tt | min_ns 1.13, max_ns 1.23 |
| deadtime | tt, 20 mismatch samples | min_ns 1.121 to 1.139, max_ns 1.213 to 1.245 |
| deadtime | ss_cold | min_ns 1.33, max_ns 1.46 |
| deadtime | ss_hot | min_ns 1.58, max_ns 1.65 |
| deadtime | ff_cold | min_ns 0.86, max_ns 0.95 |

All of these are schematic figures. The deadtime bench uses a board supply at -PVDD behind the hold capacitor in place of the charge pump, so it must be rerun with the pump.

## Supply hold released too early

The first DVDD detector (0.5/1 NMOS against a 0.42/8 PMOS load) let the output devices on at DVDD = 0.92 V at tt in benches/drv.spice, well below the intended 1.2 V. We made the NMOS 0.42/3 and the load 0.42/4. The release then moved to 1.17 V at ss_hot and 1.29 V at ff_cold.

## Pin ringing without on-chip decoupling

benches/deadtime.spice has no on-chip decoupling, because that is part of the top level. Through the 1 nH pins the PVDD to VNEG span at the chip rings from 3.41 V to 4.48 V at ff_cold (nominal 3.9 V) and from 3.02 V to 3.60 V at ss_cold (nominal 3.3 V). The dead time is measured against the local rails, so it is still valid, but the top level must add decoupling between PVDD and VNEG to keep the stage within its rating.
