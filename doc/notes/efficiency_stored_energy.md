# Efficiency above 100% in the first output runs

## What failed

The first CI run of the output bench printed eff_pct = 106% at tt and 115% at ff_cold, although the output
voltages were plausible (1.47 V into 32 ohm at tt).

## Cause

The runs started the filter capacitors at the budget's 1.2 V while the outputs settle near 1.47 V, and the
filter inductors start with no current, because their initial current is not honoured without `uic`. The
LC filters (34 kHz, damping about 0.2) were still ringing in the last 20 carriers, and the energy that the
filter capacitors gave back in that window was counted as load power with no matching supply power. At
C V dV/dt this is about 10 mW against 136 mW of load.

## Fix

The output deck now starts each output at 0.844 PVDD less the drops seen in the first runs, and takes the
change of energy stored in the filters, earpieces, pump capacitors and board capacitors over the window out
of the supply power. The README gives the efficiency of the fixed deck and the run that made it.
