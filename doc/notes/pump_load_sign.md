# Pump bench load came out negative

## What failed

The first loaded run of the pump bench at tt settled with VNEG at -1.899 V from a 1.8 V PVDD, beyond what a 1:-1 pump can reach, and the PVDD pin carried 69.5 mA back into the supply.

## Cause

The load resistor was written as `{loaded > 0.5 ? -vneg_set/iload : 1e9}` with `vneg_set = -(vdd - iload*rbudget)`. ngspice's expression parser mishandles a unary minus in these forms (it also rejected `-(vdd - 0.004)` inside a ternary), and the resistor came out at -25.4 ohm. The negative resistor drove VNEG down and the pump ran backwards.

## Fix

The deck computes the magnitude first (`vneg_mag = vdd - iload*rexpect`), sizes the resistor from it and writes every negative value as `0 - x`. The load current is read from a 0 V source in series with the resistor, so a wrong sign now shows directly in iload_ma.

## Run

pump bench at tt with the first switch sizes: rout_ohm = 1.51 at 66.7 mA and VNEG = -1.699 V after the fix.
