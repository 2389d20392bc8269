# Deep n-well junctions of S2 and S4 broke the operating point

## What failed

hd_pump first modelled the junction between the isolated p-wells of S2 (at cfn) and S4 (at vnegp) and the deep n-well at PVDD with the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn`. With these two instances, the operating point of the pump bench at tt showed 9.6 mA leaving the die through the vnegp pin and 0.5 mA through the cfn pin, while the PVDD pin carried 0.25 uA. The transient then stopped in its first steps.

## Cause

The current has no source in the netlist, so the model breaks the node balance at the well. ngspice prints "IKR too small - model effect disabled" for both instances. A 1000 um2 instance alone, reverse biased by 1.8 V and 3.6 V, leaks 1.8 pA and 3.6 pA as expected (pumpchar deck), so the fault appears only in the full circuit and was not traced further.

## Fix

The two well diodes are left out of hd_pump. Their capacitance, about 10 pF on cfn at reverse bias, is small against the 1 uF flying capacitor, and the well junctions stay reverse biased in both phases. The extracted layout will carry the real well capacitance.

## Run

pump bench at tt, operating point: 9.6 mA in the vnegp pin with the diodes, 5 nA without them.
