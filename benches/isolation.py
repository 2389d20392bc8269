#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402  the deck runner of the model bench
import measure  # noqa: E402

# BOARDS
# The record starts at a carrier boundary 1320 ns into the logic, and the step lands in carrier 3 (1.95 us).
# Each board is one ngspice run of about 42 us of board, 340 to 590 s of one core. They run one after the
# other, so that the bench holds the one core that signoff gives each run.
BOARDS = {"left": "benches/isolation_left.spice", "right": "benches/isolation_right.spice",
          "still": "benches/isolation_still.spice"}
REFERENCE_S = 0.6e-6
STEP_S = 1.9e-6
STOP_S = 42e-6
STEPPED_MIN_V = 1.0  # a channel held at 59 ticks settles near 1.3 to 1.6 V across its load
IDLE_MAX_V = 0.05


def check_loads(loads):
    """Fails unless the stepped channels held their step to the end and every other one stayed idle."""
    for board, (left_v, right_v) in loads.items():
        for side, value in (("left", left_v), ("right", right_v)):
            if side == board:
                if value < STEPPED_MIN_V:
                    bench.fail(f"{board} board: the stepped channel ends at {value:.3f} V, below {STEPPED_MIN_V} V; "
                               f"the step was not held")
            elif abs(value) > IDLE_MAX_V:
                bench.fail(f"{board} board: the idle {side} channel ends at {value:.3f} V")


def main():
    work = Path(bench.environment("SIGNOFF_DIR")).resolve()
    header = Path(bench.environment("SIGNOFF_HEADER"))
    netlist = Path(bench.environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            bench.fail(f"missing {path}")

    results = {board: bench.run_deck(board, deck, work, header, netlist, ["end_l_v", "end_r_v"])
               for board, deck in BOARDS.items()}
    check_loads({board: (figures["end_l_v"], figures["end_r_v"]) for board, (figures, _) in results.items()})

    paths = {board: str(work / board / "iso_out.txt") for board in BOARDS}
    try:
        figures = measure.paired_isolation_figures(paths, 0.0, REFERENCE_S, STEP_S, STOP_S)
    except measure.MeasureError as error:
        bench.fail(str(error))
    for board, (_, cpu) in results.items():
        figures[f"{board}_cpu_s"] = cpu
    figures["cpu_s"] = sum(cpu for _, cpu in results.values())
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"window {STEP_S * 1e6:g} to {STOP_S * 1e6:g} us, each idle edge against the board without the step")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, OSError) as error:
        print(f"isolation: {error}", file=sys.stderr)
        sys.exit(1)
