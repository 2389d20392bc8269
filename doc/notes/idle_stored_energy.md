# Idle power read low by the hold capacitor's energy

## What failed

The idle bench read 6.46 mW at tt in the CI run of 23 December. Started from the settled idle state,
the same circuit reads 7.28 mW (`signoff sim` of the idle bench at tt, schematic), and a 60-carrier
run from that start gave 7.35 mW over carriers 2 to 59.

## Cause

The earlier deck started VNEG at -(PVDD - 0.06 V), 58 mV short of its settled -1.798 V at tt. The pump
overshot on the way in, and over the measuring window (19.6 to 30 us) VNEG was coming back from
-1.7982 V to -1.7952 V. The hold capacitor's stored energy fell by 0.5 x 2.2 uF x (1.7982^2 - 1.7952^2),
about 12 nJ over 13.6 us, which is 0.87 mW that the supply did not have to give. That accounts for the
whole difference (7.35 - 6.46 = 0.89 mW).

## Fix

The idle bench starts from the settled idle state (doc/notes/settled_start.md) and averages over
carriers 2 to 17, where no capacitor is still charging or giving back charge. The figure stays within the
specification's 10 mW.
