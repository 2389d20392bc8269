# Logic in d_cosim against ngspice time-step rejection

## What failed

The first whole-circuit idle run held hd_pwm in d_cosim (Icarus) beside hd_top. Over the first 3 us at tt
the log carried 39 lines of `Error: time reversal (... -> ...) in Icarus Shim VPI!` and `XSPICE time is behind
vtime`. signoff voids any run whose log holds an ngspice error, so the idle figure was lost.

## Cause

When ngspice rejects a time step it steps back, but the Icarus image has already run ahead to the rejected
time and cannot return. The hd_top circuit rejects steps at many edges, so this is not a rare event, and an
output event emitted inside a rejected step may also be lost.

## Fix

hd_pwm takes no input from the analog part (its inputs are reset, enable and the code file), so its outputs
can be recorded once and replayed exactly. `benches/cosim/hd_pwm_record.sv` runs hd_pwm in Icarus with each
bench's code file and writes every output as a PWL source with 0.2 ns edges, 0.1 ns after its clock edge, in
`build/stim/BENCH.spice`. The decks include that file and feed the signals through kit sc_hd buffers as before.
d_cosim stays in use in `benches/cosim_check.spice`, which has no analog step rejection.
