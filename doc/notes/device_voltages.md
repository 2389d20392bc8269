# Gate voltage of the output NMOS above its rating

## What failed

No bench measured the voltages across the power devices until benches/device_volts.spice was added to
the deadtime and output decks. On the deadtime deck at ff_cold (extraction of 23 December, `signoff sim`
of deadtime), the output NMOS of the right channel reached |Vgd| = 5.18 V against the 5.0 V rating of
the g5v0d10v5 gate, on every carrier. The other corners stayed under 5.0 V, with little room at tt:

| Corner | NMOS Vgd, V | NMOS Vds, V | PMOS Vgd, V | PMOS Vds, V | Dead time, ns |
| --- | --- | --- | --- | --- | --- |
| tt | 4.894 | 4.993 | 4.441 | 4.607 | 1.337 to 1.525 |
| ss_cold | 4.632 | 4.717 | 4.182 | 4.324 | 1.576 to 1.765 |
| ss_hot | 4.540 | 4.671 | 4.112 | 4.289 | 1.774 to 2.064 |
| ff_cold | 5.178 | 5.285 | 4.774 | 4.894 | 1.104 to 1.197 |

## Cause

We wrote out the switch node, the gates and the rails of a copy of the ff_cold run folder. The right
channel at 5 ticks carries about 40 mA into the chip. On its soft rising edge the NMOS turns off and that
current slews the switch node from VNEG to PVDD at about 4.7 V/ns, so the node reaches PVDD about 0.6 ns
after the NMOS gate has crossed its threshold, while the PMOS gate starts to fall only 1.1 ns after it.
Nothing holds the node in between: the PMOS body diode conducts weakly at -20 C, and the PMOS gate is
lifted 0.45 V above PVDD through its gate-drain capacitance, so the off PMOS starts to conduct in reverse
only near 3.35 V, 1.4 V above PVDD. The mirror edge on the left channel at 59 ticks took the node 1.0 V
below VNEG (PMOS |Vgd| 4.77 V).

Part of the overshoot comes from the merged extraction. The kit's g5v0d10v5 models use rbodymod = 1 with
fixed 50 ohm body resistances an instance, so the merged 920-finger PMOS has one body network where the
drawn device has 920 in parallel. The same run on Magic's unmerged extraction (1364 instances, 180 s
against 22 s) gave 4.89 V in place of 5.18 V. We sign off on the merged netlist, which is the
pessimistic one.

## Fix

We held the skew of both gate-sense inverters in hd_drv to about 3:1 (the weak device from 1.26 um to
3.8 um), so each sense reports its gate off earlier in its swing and the incoming device turns on about
0.2 ns sooner on every edge. On the soft edge the incoming device now meets the node as it arrives.
Trials on copies of the run folders, with the merged netlist's devices rescaled:

| Trial | NMOS Vgd at ff_cold, V | Dead time at ff_cold, ns | NMOS Vgd at tt, V |
| --- | --- | --- | --- |
| as drawn | 5.179 | 1.108 to 1.196 | 4.892 |
| last stages that hold the off gates twice as wide | 5.101 | 1.197 to 1.319 | 4.808 |
| last stages that pull the gates on twice as wide | 5.103 | 1.034 to 1.161 | 4.892 |
| both | 5.053 | 1.127 to 1.226 | |
| 5 pF from out to gnd | 4.921 | 1.180 to 1.270 | 4.651 |
| sense skew 3:1 | 4.930 | 0.945 to 0.967 | 4.852 |
| sense skew 3:1 and off gates held twice as hard | 4.960 | 1.031 to 1.102 | 4.840 |

Neither the wider drivers nor the snubber capacitor went below about 4.92 V at ff_cold. That level is
the hard edge. During its dead time the body diode and the off device in reverse carry the whole load
current, which holds the node about 1.05 V beyond the rail, and the gate of the other device sits at the
opposite rail, so |Vgd| is near 2 PVDD + 1.05 V on every carrier at 1.95 V. Only a shorter overshoot of
the soft edge was open to us, and the sense skew gave it at no cost in area or power. The capacitor would
have taken about 2500 um2 and slowed the idle edges, which the isolation rows watch.

The figures of the drawn cell after the change are in the README, with the runs that made them.
