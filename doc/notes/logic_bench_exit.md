# The logic fault was not caught

## What failed

With the fault tests/rtl/faults/swapped_pair.patch planted, `signoff run build/work/logic.toml --only faults` failed the fault check. The bench reported 271 passed, 44 failed, but signoff counted the run as giving no value rather than as a failed row.

## Cause

The command bench ran `tests/rtl/run.sh`, which exits 1 when any check fails. signoff treats a command that exits non-zero as a failed simulation, and a crash is no catch.

## Fix

`run.sh --report` exits 0 whenever the bench reaches its final `N passed, N failed` line and 1 only when it stops short, so signoff judges the printed failures and unknown_outputs. Without the option the script still exits non-zero on any failed check.

## Run

The fault check then passed (1 of 1 items), and `signoff sim build/work/logic.toml logic --corner tt` met logic_bench and logic_reset with 0 and 0.
