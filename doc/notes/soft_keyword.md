# The port soft would not compile

## What failed

The first compile of rtl/hd_pwm.sv with `iverilog -g2012` stopped with a syntax error at the port `soft` and at every assignment to it. The testbench failed in the same way on a local variable named `before`.

## Cause

`soft` (constraint blocks) became a reserved word in SystemVerilog 2012, and `before` is one too. The port name is fixed by the architecture and the pin list of hd_top.

## Fix

hd_pwm.sv, the testbench and the cosim wrapper are wrapped in `` `begin_keywords "1800-2009" `` and `` `end_keywords ``, which keeps the name legal in Icarus, Verilator and Yosys with read_slang. The testbench variable was renamed to `previous`. Any other file that connects the port `soft` needs the same wrapper.

## Run

`sh tests/rtl/run.sh` then compiled and gave 315 passed, 0 failed.
