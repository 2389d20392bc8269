# A plusarg with = broke the d_cosim model line

## What failed

The first ngspice deck for the hook passed the code file as `sim_args=["...vvp" "+codes=/path/codes.txt"]`. ngspice stopped while reading the netlist with "Undefined parameter" and "Expression err" on that line.

## Cause

ngspice's parameter pass reads `name=value` inside the model line, even within a quoted sim_args string, and tried to evaluate the path as an expression.

## Fix

The wrapper reads its plusargs as `+codes:PATH` and `+offset:N`, with a colon. $value$plusargs matches the text before the format, so the colon works as well as `=`.

## Run

benches/cosim_check.spice then ran at tt and ss_hot and printed carrier_mhz = 1.536 and pulse_ticks_l = 37.004 (tt).
