#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import audio  # noqa: E402
import bench  # noqa: E402
import records  # noqa: E402

# DC POINTS
PAIR_SUMS = range(5, 60, 2)  # ticks of the 64-tick carrier, both channels alike
MID_SUM = 32
TOP_SUM = 59
BOTTOM_SUM = 5
CARRIER_TICKS = 64

# BOARD
R_EAR = 32.0
R_SERIES = 0.25 + 0.05  # inductor DCR and output pin

# START-UP
STARTUP_CONFIG = "signoff/headdrive.toml"
VNEG_NODE = "v(xa.vneg)"
ENABLE_US = 0.5
DISABLE_US = 80.5

# PLOTS
SIZE_IN = (8.0, 4.5)
DPI = 100
MAX_BYTES = 100_000
NAMES = {"output": "datasheet_output.png", "efficiency": "datasheet_efficiency.png",
         "startup": "datasheet_vneg_startup.png", "spectrum": "datasheet_spectrum.png"}


def fail(message):
    raise bench.BenchError(message)


def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        fail("matplotlib is missing (python3 -m pip install matplotlib)")
    return plt


def save(figure, path):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        fail(f"{path} is {size} bytes, more than {MAX_BYTES}")


# RUNS
# Each runs in a worker process of records.run_all, at most three at once.

def dc_point(work, pair_sum, settings):
    pair = (pair_sum // 2, pair_sum - pair_sum // 2)
    means, cpu = bench.dc_output(work, f"dc_{pair_sum}", settings, pair)
    return {"pair_sum": pair_sum, "left_v": float(means[0]), "right_v": float(means[1]), "cpu_s": cpu}


def signoff_startup(folder):
    """Runs the start-up bench at tt on one core; returns the folder that holds its run.sp."""
    command = ["signoff", "sim", STARTUP_CONFIG, "startup", "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(folder)]
    with open(folder.parent / f"{folder.name}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"signoff sim of the start-up bench exited with {result.returncode} (see {folder.name}.log)")
    return folder / "spec" / "startup" / "tt"


def vneg_startup(work, run_folder, make):
    """VNEG against time from a rerun of the start-up deck with a wrdata of the rail."""
    if make:
        run_folder = signoff_startup(work / "startup_sim")
    deck = run_folder / "run.sp"
    for needed in (deck, run_folder / "cells.spice"):
        if not needed.is_file():
            fail(f"missing {needed} (a start-up run folder of signoff sim)")

    # DECK WITH THE RAIL WRITTEN OUT
    folder = work / "vneg"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_folder / "cells.spice", folder / "cells.spice")
    lines = deck.read_text().splitlines()
    saves = [number for number, line in enumerate(lines) if line.lower().startswith("save ")]
    if not saves or not any(VNEG_NODE in line.lower() for line in lines[saves[0]:saves[0] + 3]):
        fail(f"{deck}: its save line holds no {VNEG_NODE}")
    trans = [number for number, line in enumerate(lines) if line.lower().startswith("tran ")]
    if len(trans) != 1:
        fail(f"{deck}: {len(trans)} tran lines, expected one")
    lines.insert(trans[0] + 1, f"wrdata vneg.txt {VNEG_NODE}")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    table = folder / "vneg.txt"
    if table.exists():
        table.unlink()

    figures, cpu = bench.run_ngspice("start-up rerun", folder, ("t90_us", "final_v"))
    if not table.is_file():
        fail(f"start-up rerun wrote no {table}")
    data = np.loadtxt(table, ndmin=2)
    if data.shape[1] != 2 or len(data) < 100:
        fail(f"{table}: {len(data)} rows of {data.shape[1]} columns, expected time and VNEG")
    return {"time_s": data[:, 0], "vneg_v": data[:, 1], "t90_us": figures["t90_us"], "final_v": figures["final_v"],
            "cpu_s": cpu}


# PLOTS

def worse_v(point):
    """The channel nearer zero, signed."""
    pair = (point["left_v"], point["right_v"])
    return min(pair) if point["pair_sum"] > MID_SUM else max(pair)


def plot_output(path, corner, points, transistor_pos_v, transistor_neg_v):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    sums = [point["pair_sum"] for point in points]
    axes.plot(sums, [worse_v(point) for point in points], "o-", markersize=3, linewidth=1,
              label="model, worse channel (DC runs)")
    axes.plot([TOP_SUM, BOTTOM_SUM], [transistor_pos_v, -transistor_neg_v], "s", markersize=8, fillstyle="none",
              color="tab:red", label="transistors, worse channel (output bench)")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel(f"Pair sum (ticks of {CARRIER_TICKS}), both channels")
    axes.set_ylabel("DC output across 32 ohm (V)")
    axes.set_title(f"DC output against code at {corner}: model runs and transistor runs", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, path)


def efficiency(point, settings, idle_w):
    """Estimated efficiency and output power of both channels at one DC point."""
    duty = point["pair_sum"] / CARRIER_TICKS
    # The switch node sits on the PMOS for the duty and on the NMOS for the rest of the carrier.
    ron = duty * settings["ron_p"] + (1 - duty) * settings["ron_n"]
    currents = [point["left_v"] / R_EAR, point["right_v"] / R_EAR]
    load_w = sum(current ** 2 * R_EAR for current in currents)
    conduction_w = sum(current ** 2 * (ron + R_SERIES) for current in currents)
    # The pump carries each channel's current only while that channel's NMOS is on.
    pump_w = ((abs(currents[0]) + abs(currents[1])) * (1 - duty)) ** 2 * settings["pump_rout"]
    return load_w, 100 * load_w / (load_w + idle_w + conduction_w + pump_w)


def plot_efficiency(path, corner, points, settings, idle_mw, transistor_pos_v, transistor_pct):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for label, chosen in (("estimate, codes above mid", [p for p in points if p["pair_sum"] > MID_SUM]),
                          ("estimate, codes below mid", [p for p in points if p["pair_sum"] < MID_SUM])):
        estimates = [efficiency(point, settings, idle_mw * 1e-3) for point in chosen]
        axes.semilogx([1e3 * load for load, _ in estimates], [pct for _, pct in estimates], "o-", markersize=3,
                      linewidth=1, label=label)
    axes.plot([1e3 * 2 * transistor_pos_v ** 2 / R_EAR], [transistor_pct], "s", markersize=8, fillstyle="none",
              color="tab:red", label=f"transistors at {TOP_SUM} ticks (output bench)")
    axes.set_ylim(0, 100)
    axes.set_xlabel("Output power, both channels (mW)")
    axes.set_ylabel("Efficiency (%)")
    axes.set_title(f"Efficiency at {corner}, an estimate from model DC runs: idle {idle_mw:g} mW, "
                   f"conduction and pump losses", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, path)


def plot_startup(path, startup):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.plot(1e6 * startup["time_s"], startup["vneg_v"], linewidth=0.6)
    axes.axvline(ENABLE_US, color="0.5", linewidth=0.6, linestyle="--", label="en rises")
    axes.axvline(ENABLE_US + startup["t90_us"], color="tab:red", linewidth=0.6, linestyle=":",
                 label=f"90% of final, {startup['t90_us']:.1f} us after en")
    axes.axvline(DISABLE_US, color="0.5", linewidth=0.6, linestyle="-.", label="en falls")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("VNEG (V)")
    axes.set_title("VNEG start-up at tt, transistor run of the start-up bench (ngspice), 32 ohm loads", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right", fontsize=8)
    save(figure, path)


# MAIN

def parse(arguments):
    parser = argparse.ArgumentParser(prog="plots.py", description="The datasheet's plots, from runs.")
    parser.add_argument("--parameters", required=True, help="model_parameters.txt from the model bench")
    parser.add_argument("--noise", required=True, help="noise.txt, the output network's .noise table")
    parser.add_argument("--idle-mw", type=float, required=True, help="idle power of both channels, mW")
    parser.add_argument("--transistor-pos-v", type=float, required=True, help="output bench pos_v at 59 ticks")
    parser.add_argument("--transistor-neg-v", type=float, required=True, help="output bench neg_v at 5 ticks")
    parser.add_argument("--transistor-efficiency-pct", type=float, required=True,
                        help="output bench eff_pct at 59 ticks")
    startup = parser.add_mutually_exclusive_group(required=True)
    startup.add_argument("--startup-run", help="folder of a signoff sim start-up run at tt (run.sp, cells.spice)")
    startup.add_argument("--make-startup", action="store_true", help="run the start-up bench first")
    parser.add_argument("--codes", default=str(bench.TONE_CODES), help="-60 dBFS 1 kHz code file")
    parser.add_argument("--work", required=True, help="scratch folder under build/")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    start = time.monotonic()
    corner = records.corner_of(options.parameters)
    settings = bench.read_parameters(options.parameters)
    noise_v = records.network_noise(options.noise)
    codes = Path(options.codes).resolve()
    if not codes.is_file():
        fail(f"missing code file {codes}; run make model")
    if not bench.MODEL.is_file():
        fail(f"missing model image {records.relative(bench.MODEL)}; run make model")
    for name, value in (("--idle-mw", options.idle_mw), ("--transistor-pos-v", options.transistor_pos_v),
                        ("--transistor-neg-v", options.transistor_neg_v),
                        ("--transistor-efficiency-pct", options.transistor_efficiency_pct)):
        if not value > 0:
            fail(f"{name} must be positive, got {value}")
    out = Path(options.out).resolve()
    if not out.is_dir():
        fail(f"no folder {out}")
    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_folder = None if options.make_startup else Path(options.startup_run).resolve()
    if run_folder:
        for needed in (run_folder / "run.sp", run_folder / "cells.spice"):
            if not needed.is_file():
                fail(f"missing {needed} (a start-up run folder of signoff sim)")

    # RUNS
    # The start-up rerun is the longest, so it goes first.
    jobs = [(vneg_startup, (work, run_folder, options.make_startup)),
            (records.tone_run, (work, "tone_m60", settings, codes, records.RANGE_DBFS, bench.OFFSET, noise_v, True))]
    jobs += [(dc_point, (work, pair_sum, settings)) for pair_sum in PAIR_SUMS]
    results = records.run_all(jobs)
    startup, tone, points = results[0], results[1], results[2:]

    # PLOTS
    plot_output(out / NAMES["output"], corner, points, options.transistor_pos_v, options.transistor_neg_v)
    plot_efficiency(out / NAMES["efficiency"], corner, points, settings, options.idle_mw, options.transistor_pos_v,
                    options.transistor_efficiency_pct)
    plot_startup(out / NAMES["startup"], startup)
    left = tone["figures"][0]
    records.plot_spectrum(out / NAMES["spectrum"], tone["rate"], tone["left"], left["full_scale_v"],
                          f"Model run at {corner}: left output, 1 kHz at {records.RANGE_DBFS:g} dBFS, "
                          f"DR {left['dr_db']:.1f} dB A-weighted")

    # FIGURES
    by_sum = {point["pair_sum"]: point for point in points}
    print(f"model_pos_v = {worse_v(by_sum[TOP_SUM]):.6g}")
    print(f"model_neg_v = {-worse_v(by_sum[BOTTOM_SUM]):.6g}")
    print(f"estimate_eff_top_pct = {efficiency(by_sum[TOP_SUM], settings, options.idle_mw * 1e-3)[1]:.4g}")
    print(f"estimate_eff_bottom_pct = {efficiency(by_sum[BOTTOM_SUM], settings, options.idle_mw * 1e-3)[1]:.4g}")
    print(f"startup_t90_us = {startup['t90_us']:.4g}")
    print(f"startup_final_v = {startup['final_v']:.5g}")
    print(f"startup_cpu_s = {startup['cpu_s']:.1f}")
    print(f"spectrum_dr_db = {left['dr_db']:.3f}")
    print(f"dc_cpu_s = {sum(point['cpu_s'] for point in points):.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ValueError, OSError, records.BrokenProcessPool) as error:
        print(f"plots: {' '.join(str(error).split())}", file=sys.stderr)
        sys.exit(1)
