import csv
import sys
from pathlib import Path

BLOCKS = [
    ("hd_ls", "ls"),
    ("hd_drv, hd_stage", "drv"),
    ("hd_nov", "nov"),
    ("hd_pump", "pump"),
    ("hd_pump start-up", "pump_start"),
    ("hd_pdet", "pdet"),
    ("hd_pump DVDD hold", "hold"),
    ("hd_chan DVDD detector", "hold_chan"),
]

# BUDGETS
# Figure: (budget as written in the record, how it is judged). "row" is signoff's verdict on the row of
# benches/crossings/crossings.toml; a callable judges a budget that no row can hold; None only records.
BUDGETS = {
    "ls": {
        "delay_rise_ns": ("under 3 ns", "row:ls_delay_rise"),
        "delay_fall_ns": ("under 3 ns", "row:ls_delay_fall"),
        "outb_delay_rise_ns": ("under 3 ns", "row:ls_outb_delay_rise"),
        "outb_delay_fall_ns": ("under 3 ns", "row:ls_outb_delay_fall"),
        "skew_ns": ("within 1 ns", lambda value, run: abs(value) <= 1.0),
        "outb_skew_ns": ("within 1 ns", lambda value, run: abs(value) <= 1.0),
        "vneg0_delay_rise_ns": ("switches at VNEG = 0", lambda value, run: value > 0),
        "vneg0_delay_fall_ns": ("switches at VNEG = 0", lambda value, run: value > 0),
        "vneg0_skew_ns": ("within 1 ns", lambda value, run: abs(value) <= 1.0),
    },
    "drv": {
        "pg_fall_ns": ("under 2 ns", "row:drv_pg_fall"),
        "pg_rise_ns": ("under 2 ns", "row:drv_pg_rise"),
        "ng_fall_ns": ("under 2 ns", "row:drv_ng_fall"),
        "ng_rise_ns": ("under 2 ns", "row:drv_ng_rise"),
        "dead_rise_ns": ("0.7 to 2 ns", "row:drv_dead_rise"),
        "dead_fall_ns": ("0.7 to 2 ns", "row:drv_dead_fall"),
        "ron_p_ohm": ("at most 1.0 ohm", "row:stage_ron_p"),
        "ron_n_ohm": ("at most 1.0 ohm", "row:stage_ron_n"),
        "ng_kick_v": ("below vth_n_v", lambda value, run: value < run["vth_n_v"]),
        "pg_kick_v": ("below vth_p_v", lambda value, run: value < run["vth_p_v"]),
    },
    "nov": {
        "gap_fall_ns": ("positive, 10 ns at tt", lambda value, run: value > 0),
        "gap_rise_ns": ("positive, 10 ns at tt", lambda value, run: value > 0),
    },
    "pump": {
        "rout_ohm": ("at most 1.8 ohm at 66 mA", "row:pump_rout"),
        "cfn_margin_v": ("at least -0.3 V", "row:pump_cfn_margin"),
    },
    "pump_start": {
        "cfn_margin_v": ("at least -0.3 V", "row:pump_start_cfn_margin"),
        "peak_ma": ("near 0.5 A, at most 500 mA", lambda value, run: value <= 500),
    },
    "pdet": {
        "trip_up_v": ("well below 1.65 V", "row:pdet_trip_up"),
        "hysteresis_v": ("positive", lambda value, run: value > 0),
        "idvdd_on_ua": ("a few uA", None),
    },
    "hold": {
        "margin_v": ("at least 0.1 V", "row:hold_margin"),
        "release_v": ("well below 1.65 V", lambda value, run: value <= 1.55),
        "pvdd_ua": ("tens of uA", None),
    },
    "hold_chan": {
        "margin_v": ("at least 0.1 V", lambda value, run: value >= 0.1),
        "release_v": ("well below 1.65 V", lambda value, run: value <= 1.55),
    },
}

# Derived skews, each from two printed figures of the same run
DERIVED = {
    "ls": {
        "skew_ns": ("delay_rise_ns", "delay_fall_ns"),
        "outb_skew_ns": ("outb_delay_rise_ns", "outb_delay_fall_ns"),
        "vneg0_skew_ns": ("vneg0_delay_rise_ns", "vneg0_delay_fall_ns"),
    },
}


def number(text):
    return f"{float(text):.4g}"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: table.py OUT CORNERS")
    out = Path(sys.argv[1])
    corners = sys.argv[2].split(",")
    with (out / "figures.csv").open() as handle:
        figures = list(csv.DictReader(handle))
    with (out / "rows.csv").open() as handle:
        rows = {(entry["row"], entry["corner"]): entry["status"] for entry in csv.DictReader(handle)}
    with (out / "runs.csv").open() as handle:
        runs = {(entry["bench"], entry["corner"]): entry for entry in csv.DictReader(handle)}

    for block, bench in BLOCKS:
        print(f"### {block} ({bench} bench)\n")
        print("| Block | Crossing | Figure | Value | Budget | Met |")
        print("| --- | --- | --- | --- | --- | --- |")
        for corner in corners:
            run = runs.get((bench, corner))
            if run is None or run["state"] != "ran":
                why = run["why"] if run else "not run"
                print(f"| {block} | {corner} | (all) | no figures: {why} | | no |")
                continue
            values = {}
            order = []
            for entry in figures:
                if entry["bench"] == bench and entry["corner"] == corner:
                    values[entry["figure"]] = float(entry["value"])
                    order.append(entry["figure"])
            for name, (first, second) in DERIVED.get(bench, {}).items():
                if first in values and second in values:
                    values[name] = values[first] - values[second]
                    order.insert(order.index(second) + 1, name)
            for figure in order:
                budget, judge = BUDGETS.get(bench, {}).get(figure, ("", None))
                if isinstance(judge, str):
                    met = {"met": "yes", "missed": "**no**"}.get(rows.get((judge[4:], corner)), "not judged")
                elif judge is not None:
                    met = "yes" if judge(values[figure], values) else "**no**"
                else:
                    met = ""
                print(f"| {block} | {corner} | {figure} | {number(values[figure])} | {budget} | {met} |")
        print()


if __name__ == "__main__":
    main()
