# Initial conditions of the whole-circuit benches

## What failed

The first whole-circuit runs stopped in their first nanoseconds with `Timestep too small`, either at a
package pin or inside a pump shifter.

## Cause

Two things made the operating point inconsistent with the initial conditions. First, `.ic` had been set on
chip-side nodes that reach the board only through pin inductors, which are shorts at the operating point, so
the clamps drove amperes through the pins and released them at the first step. Second, the logic's outputs
were still zero at the operating point, so off was low and each output stage held its switch node against an
`.ic` on the filter capacitor.

## Fix

The benches set only capacitor terminals (the hold and flying capacitor plates, the filter outputs) and let
the operating point find the rest. The recorded logic stimulus starts from the state after reset, so off is
high at the operating point and the switch nodes are free.
