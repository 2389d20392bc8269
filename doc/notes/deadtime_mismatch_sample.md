# Dead-time mismatch sample that does not finish

## What failed

In the CI run of the dead-time bench (hd_chan inside hd_top with the pump, 10 carriers), 19 of the 20
mismatch samples at tt finished in about 1.5 minutes each, with min_ns 1.135 to 1.151 and max_ns 1.239 to
1.270. Sample 11 was still in its transient when the bench's 15-minute limit ended it, so both mismatch
rows fail.

## Cause

Not found yet. The log stops after the initial transient solution with no error, so the simulator was
taking very small steps rather than failing. The four corner runs with nominal devices finish normally.

## Next step

Rerun sample 11 alone with its time points written out, to find the node that holds the step down (a
shifter latch or a pump switch near balance are the first suspects). Both rows stay in signoff/pending.
