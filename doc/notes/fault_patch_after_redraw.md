# The circuit fault's patch no longer applied after the redraw

## What failed

The CI run of commit f6fdd0d failed its faults check: signoff could not apply
tests/circuit/faults/sense_from_request.patch ("Hunk #1 FAILED at 5" in cells/hd_drv.spice). The patch
rewires both gate senses of hd_drv to the requests, in the schematic and in layout/hd_chan.py, and its
context still held the gate-sense comment and the 1.26 um devices from before the 3:1 skew.

## Fix

The patch was made again from the current files by the same change of wiring (commit 1e49a29); its first
lines are unchanged. On a copy of the tree with the new patch, `make extract` and `signoff sim` of the
deadtime bench gave dead_time_min of -0.172, 0.095, 0.028 and -0.307 ns at tt, ss_cold, ss_hot and
ff_cold, so the fault is caught at every corner, and the CI run of 9019806 caught it. A change of
cells/hd_drv.spice or layout/hd_chan.py must be followed by `patch -p1 --dry-run` of every fault on a
copy.
