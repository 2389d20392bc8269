# Dead-time mismatch sample that did not finish

## What failed

In the CI run of the dead-time bench (hd_chan inside hd_top with the pump, 10 carriers), 19 of the 20
mismatch samples at tt finished in about 1.5 minutes each, with min_ns 1.135 to 1.151 and max_ns 1.239 to
1.270. Sample 11 was still in its transient when the bench's 15-minute limit ended it, so both mismatch
rows failed.

## Cause

The sample's operating point matched the nominal one within 8 mV on every node, but its transient stalled
from the first step: a run to 2 ns did not end within 105 s, and a run to 100 ps took 183 time points and
20 s, with steps down to 5 fs. The same sample with method=gear ran to 20 ns in 42 points and finished the
whole bench in 3.9 minutes (min_ns 1.136, max_ns 1.224). The trapezoidal rule was ringing numerically on
some node that this draw of mismatch left poorly damped at the start; which node was not found.

## Fix

The dead-time deck sets xmu = 0.45, which adds a little damping to the trapezoidal rule at no cost in
steps. Sample 11 then finished in 3.4 minutes (min_ns 1.125, max_ns 1.213), and the nominal run at tt
moved from 1.139 and 1.247 ns to 1.129 and 1.235 ns. Gear gave 1.141 and 1.238 ns but took 27% longer.
The runs were made on copies of the bench's run folder at tt, with the kit's mismatch switch on and seed 11.
