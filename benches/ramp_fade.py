"""Stimulus of the third click attempt: the mute ramp's start with the channels' switching faded in.

Reads a recorded ramp stimulus that lasts the whole run (build/stim/ramp_long.spice, from rtl/hd_pwm.sv,
recorded to 800 us by make ramp-fade) and writes a copy in which
each channel, from its first carrier on, switches only in the carriers that a first-order accumulator
picks, with a density that rises from 1/N to 1 over N carriers; every carrier that switches is a mid-code
carrier (high from tick 16 to tick 48), and a carrier that does not switch has its channel off. The start
of each switching carrier is the clean start of the ramp design (doc/notes/mute_ramp.md), so the
earpiece's DC offset is faded in over N carriers instead of stepping. This is a stimulus written by hand
for one experiment, not a record of the logic: rtl/hd_pwm.sv does not fade.

    python3 benches/ramp_fade.py IN OUT --carriers N
"""
import argparse
import re
import sys

TICK_NS = 1e3 / 98.304  # ns, the master clock
CARRIER_NS = 64 * TICK_NS
EDGE_NS = 0.2  # the recorder's edge time


def sources(text):
    """{name: (first line, [(time_ns, level)])} of the PWL sources of a recorded stimulus."""
    found = {}
    for block in re.finditer(r"^V(\w+) (\w+) 0 pwl\(\n(.*?)^\+ \)", text, re.M | re.S):
        points = [(float(t), level) for t, level in re.findall(r"^\+ ([0-9.]+)n (\S+)$", block.group(3), re.M)]
        found[block.group(1)] = (f"V{block.group(1)} {block.group(2)} 0 pwl(", points)
    return found


def first_fall(points):
    """Time of the first edge from {dvdd} to 0."""
    for (t0, a), (t1, b) in zip(points, points[1:]):
        if a == "{dvdd}" and b == "0":
            return t0
    sys.exit("ramp_fade: the off signal never falls in the recorded stimulus")


def pattern(carriers, total):
    """Carrier on or off, a first-order accumulator with density (c + 1)/carriers, then always on."""
    accumulated, chosen = 0, []
    for carrier in range(total):
        if carrier >= carriers:
            chosen.append(True)
            continue
        accumulated += carrier + 1
        chosen.append(accumulated >= carriers)
        if accumulated >= carriers:
            accumulated -= carriers
    return chosen


def waves(start, chosen):
    """PWL points of the pwm and off signals of one channel from its first boundary."""
    pwm, off = [(0.0, "0")], [(0.0, "{dvdd}")]
    previous = False
    for carrier, on in enumerate(chosen):
        boundary = start + carrier * CARRIER_NS
        if on != previous:
            level_from, level_to = ("{dvdd}", "0") if on else ("0", "{dvdd}")
            off += [(boundary, level_from), (boundary + EDGE_NS, level_to)]
        if on:
            rise, fall = boundary + 16 * TICK_NS, boundary + 48 * TICK_NS
            pwm += [(rise, "0"), (rise + EDGE_NS, "{dvdd}"), (fall, "{dvdd}"), (fall + EDGE_NS, "0")]
        previous = on
    return pwm, off


def write_source(head, points):
    return "\n".join([head] + [f"+ {t:.4f}n {level}" for t, level in points] + ["+ )"])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("recorded")
    parser.add_argument("out")
    parser.add_argument("--carriers", type=int, required=True, help="carriers of the fade")
    parser.add_argument("--stop-us", type=float, required=True, help="end of the run, us")
    args = parser.parse_args()
    if args.carriers < 1:
        sys.exit("ramp_fade: --carriers must be at least 1")
    try:
        text = open(args.recorded).read()
    except OSError as error:
        sys.exit(f"ramp_fade: {error}")
    found = sources(text)
    for name in ("pl0", "pr0", "ol0", "or0", "ck0"):
        if name not in found:
            sys.exit(f"ramp_fade: the recorded stimulus has no source V{name}")
    # The pump clock is replayed as recorded, so it must run to the end: a record that stops early leaves
    # the pump still and VNEG drooping under the channels.
    recorded_ns = found["ck0"][1][-1][0] if "ck0" in found else 0.0
    if recorded_ns < args.stop_us * 1e3 - CARRIER_NS:
        sys.exit(f"ramp_fade: the pump clock of {args.recorded} ends at {recorded_ns / 1e3:.1f} us, "
                 f"before the run's {args.stop_us:g} us")
    left, right = first_fall(found["ol0"][1]), first_fall(found["or0"][1])
    total = int((args.stop_us * 1e3 - left) / CARRIER_NS) + 1
    chosen = pattern(args.carriers, total)
    out = ["* Written by benches/ramp_fade.py from the recorded ramp stimulus: the third click attempt's fade "
           f"over {args.carriers} carriers; do not edit."]
    for name, start in (("l", left), ("r", right)):
        pwm, off = waves(start, chosen)
        out.append(write_source(found[f"p{name}0"][0], pwm))
        out.append(write_source(found[f"o{name}0"][0], off))
    for name, (head, points) in found.items():
        if name not in ("pl0", "pr0", "ol0", "or0"):
            out.append(write_source(head, points))
    open(args.out, "w").write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
