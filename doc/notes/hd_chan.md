# hd_chan design notes

## Supply hold released too early

The first DVDD detector (0.5/1 NMOS against a 0.42/8 PMOS load) let the output devices on at DVDD = 0.92 V at tt in benches/drv.spice, well below the intended 1.2 V. We made the NMOS 0.42/3 and the load 0.42/4. The release then moved to 1.17 V at ss_hot and 1.29 V at ff_cold.

## Pin ringing without on-chip decoupling

benches/deadtime.spice has no on-chip decoupling, because that is part of the top level. Through the 1 nH pins the PVDD to VNEG span at the chip rings from 3.41 V to 4.48 V at ff_cold (nominal 3.9 V) and from 3.02 V to 3.60 V at ss_cold (nominal 3.3 V). The dead time is measured against the local rails, so it is still valid, but the top level must add decoupling between PVDD and VNEG to keep the stage within its rating.
