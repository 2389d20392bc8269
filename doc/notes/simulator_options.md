# Simulator options that cut the CPU time, and where they broke a figure

## What failed

The CI run of 22 December took 67 minutes on 8 cores, with whole-circuit runs of 22 to 34 minutes each,
against 30 minutes for CI and 10 minutes of one core a run. A profile of the first 10 carriers of the idle
run at tt (`rusage everything`) gave 24,568 iterations and 2.2 ms of device load each: the load of about
500 BSIM4 devices, not the matrix solve, sets the time.

## What was tried

On the same 10 carriers at tt, against the decks' own settings (klu, reltol 3e-3):

| Options added | Iterations | Power, mW |
| --- | --- | --- |
| none | 24,568 | 45.650 |
| trtol=15, bypass=1, abstol=1e-9, vntol=1e-4, chgtol=1e-13 | 13,646 | 45.625 |
| the same with trtol=20 | 13,370 | 45.571 |
| trtol=40 | 12,425 | 45.911 |
| reltol=5e-3 with the trtol=20 set | 12,694 | 45.908 |
| method=gear | 33,971 | 45.663 |
| bypass=1 alone | 24,214 | 45.642 |

Bypass cuts the load time of an iteration by a quarter to a third; a trtol above 7 halves the iterations.

## What broke

- The minimum CFN margin is a spike, and trtol=15 moved it. Over the first 40 us of the startup run at tt
  it read -0.174 V with the deck's settings, -0.169 V with bypass and the tolerances, -0.211 V with trtol=15
  alone and -0.361 V with both, past the -0.3 V that the architecture allows.
- The dead-time bench takes each output device's threshold from a device whose gate ramps slowly through
  the run. With bypass the thresholds came out near 0 V (min_ns -46 ns at tt), and still did with the ramp
  made 26 times faster. With reltol 3e-3 added the thresholds were right again (0.770 V against 0.770 V),
  but min_ns read 0.215 ns against 1.139 ns: bypass moves the gate edges themselves. reltol 3e-3 without
  bypass gave 1.211 and 1.371 ns against 1.139 and 1.247 ns.
- The isolation bench with bypass gave shift_ns 0.123 ns at tt against 0.102 ns. After the dead-time result
  bypass is not trusted for any edge timing.

## Fix

- output, idle and tone, whose figures are means over many carriers: trtol=15 with bypass and the
  tolerances (tone power at tt 24.50 mW against 24.38 mW before; on the output run at tt, pos_v 1.4621 V
  against 1.4582 V and eff_pct 92.42% against 92.46% with bypass and the tolerances alone).
- startup, sequence, pvdd_late and pvdd_drop, which report spikes: bypass and the tolerances only, with the
  default time-step control.
- isolation and deadtime, which time edges: unchanged. The isolation run was shortened instead: the step
  lands at carrier 7 rather than 12, and the run ends 7.2 us after it as before (12.4 us against 15.6 us).
