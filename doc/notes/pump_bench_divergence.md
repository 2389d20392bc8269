# Pump bench runs diverged at the first time steps

## What failed

The first runs of the pump bench at tt stopped within the first nanosecond with "Timestep too small", each time at an unrelated node (the en source, a soft-bit shifter, the PVDD pin). With the operating point forced differently, the die rails and the flying capacitor nodes grew by a factor of 2 to 20 per time step until they reached hundreds of volts. Gear integration, a tighter reltol, KLU and larger pivot tolerances did not change this.

## Cause

Two groups of nodes reached ground only through inductors:

- the die, whose rails are tied together by the decoupling capacitors and which meets the board only through the bond wires;
- the flying capacitor with its two board nodes, whenever all four switches are off.

ngspice cannot hold the common mode of such a group, so it drifts and grows. A first fix with plain 10 pF pad capacitors made 0.5 nH / 10 pF tanks near 3 GHz, and the whole die then rang at 3 GHz with growing amplitude once S3 turned off.

A second fault made it worse. `.ic` on a board node that has only inductors and a resistor on it (vneg_b with the load) gives an initial state in which the load current has nowhere to come from at t = 0+.

## Fix

The pump benches place lossy capacitors that stand in for pad and die capacitance:

- 2 pF in series with 10 ohm from each of cfp_b, cfn_b and vneg_b to ground;
- 20 pF in series with 5 ohm from gnd and from gndp to board ground.

`.ic` is set on the hold capacitor's own terminal only. The pump is enabled from t = 0 and starts in phase 2, so the operating point sets the flying capacitor from the hold capacitor, and no node is left floating at the operating point.

Any hd_top bench that uses the board pins will need the same kind of capacitors.

## Run

pump bench at tt: before the fix every run stopped within 1 ns. With the lossy capacitors, 2 x 16.3 us ran to the end (rout_ohm 1.51 with the first switch sizes, 257 s of CPU).
