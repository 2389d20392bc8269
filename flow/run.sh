#!/bin/sh
set -u

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(pwd)
[ -f "$root/rtl/hd_pwm.sv" ] && [ -f "$root/flow/config.mk" ] || fail "start from the project's root"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || fail "the slow or fast Liberty is missing from $lib_dir"

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work" || fail "cannot create $work"

# STOCK FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    >"$work/make.log" 2>&1 || fail "the flow stopped (build/flow/make.log)"

results=$work/results/sky130hd/hd_pwm/base
reports=$work/reports/sky130hd/hd_pwm/base
logs=$work/logs/sky130hd/hd_pwm/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
    "$logs/5_2_route.json"; do
    [ -f "$file" ] || fail "the flow left no ${file#$root/}"
done

# TIMING AT EACH CORNER
for corner in slow fast; do
    eval lib=\$${corner}_lib
    TIMING_CORNER=$corner TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb \
        TIMING_SPEF=$results/6_final.spef TIMING_SDC=$root/flow/hd_pwm.sdc \
        TIMING_OUT=$work/timing_$corner.txt \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" \
        >"$work/timing_$corner.log" 2>&1 || fail "timing at the $corner corner failed (build/flow/timing_$corner.log)"
done

# FIGURES
python3 - "$work" <<'PYTHON' || exit 1
import json
import re
import sys

work = sys.argv[1]
base = "sky130hd/hd_pwm/base"


def fail(reason):
    sys.stderr.write("flow: %s\n" % reason)
    sys.exit(1)


def read(path):
    try:
        return open(path).read()
    except OSError:
        fail("no report %s" % path)


def figure(path, name):
    found = re.findall(r"^%s = (-?\d+(?:\.\d+)?)$" % name, read(path), re.M)
    if len(found) != 1:
        fail("no single %s in %s" % (name, path))
    return float(found[0])


setup = min(figure("%s/timing_%s.txt" % (work, corner), "setup_slack_ns") for corner in ("slow", "fast"))
hold = min(figure("%s/timing_%s.txt" % (work, corner), "hold_slack_ns") for corner in ("slow", "fast"))

# ROUTED DRC AND ANTENNAS
# Each count in the flow's metrics must agree with its own report or log.
try:
    metrics = json.loads(read("%s/logs/%s/5_2_route.json" % (work, base)))
except ValueError:
    fail("the router's metrics are not JSON")
drc = metrics.get("detailedroute__route__drc_errors")
antenna = metrics.get("detailedroute__antenna__violating__nets")
if not isinstance(drc, int) or not isinstance(antenna, int):
    fail("the router's metrics hold no DRC or antenna count")

markers = len(re.findall(r"^\s*violation type:", read("%s/reports/%s/5_route_drc.rpt" % (work, base)), re.M))
if markers != drc:
    fail("the router counts %d DRC violations and its report lists %d" % (drc, markers))

log = read("%s/logs/%s/5_2_route.log" % (work, base))
found = re.findall(r"Found (\d+) net violations", log)
if not found:
    fail("the detailed route log has no check_antennas result")
if int(found[-1]) != antenna:
    fail("check_antennas found %s nets and the metrics hold %d" % (found[-1], antenna))

print("setup_slack_ns = %.4f" % setup)
print("hold_slack_ns = %.4f" % hold)
print("violations = %d" % (drc + antenna))
PYTHON
