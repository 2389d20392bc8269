# First pump sizes missed 1.8 ohm at ss_hot

## What failed

The first cut of hd_pump used the hand sizes S1 44.8 mm, S2 36 mm, S3 72 mm and S4 24 mm (L = 0.5). The pump bench gave rout_ohm = 1.847 at ss_hot against the 1.8 ohm budget, with 1.51 at tt and 1.555 at ss_cold.

## Cause

The hand figure of about 0.54 ohm of switches at ss_hot leaves out three losses that the bench sees:

- the dead time, which at ss is the 18 ns gap from hd_nov plus the wait for the cfn-side switch, so S1 and S3 conduct for about 290 ns of the 325 ns half period;
- the lower gate drive of S1 and S4 under load, because VNEG sits near -1.54 V rather than -PVDD;
- the supply source and pin resistances on PVDD, which the bench counts in rout_ohm.

The bench also holds only the 0.24 ohm of board loops. The plan's 0.32 ohm includes about 0.08 ohm of on-chip bus metal, which adds about 0.16 ohm to R_out once the layout exists.

## Fix

Every switch was scaled by 1.2 in the same ratio, which keeps the split that minimises resistance for gate charge (width in proportion to the square root of R*W over gate charge per mm): S1 53.6 mm, S2 43.2 mm, S3 86.4 mm, S4 28.8 mm. The target was about 1.65 ohm in the bench, which leaves room for the on-chip metal.

## Run

pump bench after the fix: rout_ohm = 1.653 at ss_hot, 1.425 at ss_cold and 1.391 at tt. The idle power at tt rose from 3.90 mW to 4.69 mW, inside the 5.0 mW budget.
