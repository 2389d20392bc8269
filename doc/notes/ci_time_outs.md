# CI failed on the isolation bench's time-out

## What failed

Two CI runs of commit b52f358 on 25 December, and the run made when that work stopped, exited 2
after 87 to 89 minutes. The only failure was the isolation bench: "had not finished after 60
minutes", at all four corners in the first run and at ss_cold and ff_cold in the second. Every
figure that finished matched the green run of a5b81d2.

## Cause

The machine, not the decks. The same decks ran two to four times slower that afternoon: 536 and 549
core-minutes of ngspice analysis against 188.6 in the run of a5b81d2 that morning, and each isolation
board took 1082 to 1471 s against 343 to 397 s. The isolation bench runs its three boards one after
the other in the one core that signoff gives a run, so it needs three boards' time inside one
time-out. It was set at 60 minutes, twice the 18 to 29 minutes it took at the usual speed. The
other benches had about three times their usual time or more; the tightest was the model bench, 20
minutes against 360 to 422 s of its own CPU a corner. In the CI run of 0c911ea, as slow, the files
of each model run were written over 17 to 19 minutes, so it too came near its 20 minutes.

## Fix

signoff/headdrive.toml sets patience = 2, which doubles every run's time-out. Each bench's minutes
stay as they were. A time-out ends a hung run; no limit, figure or check changed. Running the three
boards side by side was not taken: it puts three processes in one of signoff's cores, and the mute
ramp, which starts beside the four isolation runs, would then run at half speed.
