# Doubled clock edges through adc_bridge

## What failed

A variant of the cosim wrapper that took its clock from an ngspice pulse source through an adc_bridge ran at twice the carrier rate. In that variant of the cosim_check deck at tt, take rose every 325 ns instead of 651 ns, and carrier_mhz read 1.756.

## Cause

The bridge had in_low = 0.3 DVDD and in_high = 0.7 DVDD. Between the two it outputs an unknown state, and d_cosim hands that to Icarus as x. In Verilog, 0 to x and x to 1 are both rising edges, so each clock edge counted twice. rst_n and en pass the same kind of bridge, and an x on en at the sample tick would load x into the enable state.

## Fix

Every adc_bridge into the logic uses in_low = in_high = DVDD/2, so an input goes from 0 to 1 in one step. The released wrapper makes its clock inside (hd_pwm.md explains why), and the bridge carries only rst_n and en.

## Run

The same external-clock variant then gave carrier_mhz = 1.536 and pulse_ticks_l = 37.004 over 40 us at tt.
