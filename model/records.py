#!/usr/bin/env python3
import argparse
import math
import re
import resource
import shlex
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import audio  # noqa: E402
import bench  # noqa: E402

# RECORDS
LEVELS_DBFS = (-90.0, -80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -10.0, -3.0, 0.0)
OFFSETS = range(32)
TONE_HZ = bench.TONE_HZ
RANGE_DBFS = -60.0
RANGE_LIMIT_DB = 90.0  # the dynamic_range row
CODE_SAMPLES = 1600000  # two codes a carrier, 800000 carriers, as make model writes
PUMP_FLOOR_OHM = 0.01  # the THD+N left once the pump's resistance is taken away
CROSSTALK_HZ = (100.0, 200.0, 500.0, 1000.0, 2000.0, 5000.0, 10000.0, 20000.0)
CROSSTALK_SAMPLES = 324000  # 162000 carriers, as make model writes for the bench's own crosstalk runs
JITTERS_PS = (0.0, 10.0, 30.0, 100.0)
WORKERS = 3  # model and modulator runs side by side, never more
CARRIER_HZ = 1.536e6  # one model sample a carrier

# SPECTRUM PLOT
PLOT_SIZE_IN = (8.0, 4.5)
PLOT_DPI = 100
PLOT_LOW_HZ = 10.0
PLOT_HIGH_HZ = 200e3
PLOT_MAX_BYTES = 100_000

CLIPPED = re.compile(r"(\d+) left and (\d+) right codes clipped")
CHARACTERISED = re.compile(r"characterised at (\S+)")


def fail(message):
    raise bench.BenchError(message)


def duration(carriers):
    seconds = carriers / CARRIER_HZ
    return f"{seconds:g} s" if seconds >= 0.1 else f"{1e3 * seconds:g} ms"


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def corner_of(parameters):
    """The corner named in the header that bench.write_parameters gives a parameter file."""
    path = Path(parameters)
    if not path.is_file():
        fail(f"missing parameter file {path}")
    match = CHARACTERISED.search(path.read_text().split("\n", 1)[0])
    if not match:
        fail(f"{path}: the first line names no corner ('... characterised at CORNER')")
    return match.group(1)


def network_noise(table):
    try:
        return audio.noise_a_rms(*audio.read_noise_table(table))
    except ValueError as error:
        fail(f"noise table: {error}")


# RUNS
# Each runs in a worker process of its own, so the CPU that bench.run_model reads from its children
# belongs to that run alone, and the modulator's is read the same way.

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def make_codes(path, level_dbfs, frequency_hz=TONE_HZ, samples=CODE_SAMPLES, idle=None):
    """Code file of a tone at a level; returns the clipped codes of both channels and CPU seconds."""
    command = [sys.executable, str(ROOT / "model" / "modulator.py"), "tone", "--frequency", f"{frequency_hz:g}",
               "--level", f"{level_dbfs:g}", "--samples", str(samples), "--output", str(path)]
    if idle:
        command += ["--idle", idle]
    before = child_seconds()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    cpu = child_seconds() - before
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or ["no message"])[-1]
        fail(f"modulator at {level_dbfs:g} dBFS exited with {result.returncode}: {reason}")
    clipped = 0
    for line in result.stderr.splitlines():
        match = CLIPPED.search(line)
        if match:
            clipped = int(match.group(1)) + int(match.group(2))
        elif line.strip():
            fail(f"modulator at {level_dbfs:g} dBFS: unexpected message '{line.strip()}'")
    return clipped, cpu


def tone_run(work, name, settings, codes, level_dbfs, offset, extra_noise_v, keep=False):
    """Figures of both channels of one tone run; keep returns the left channel's series too."""
    rate, values, cpu = bench.run_model(work, name, settings, codes, bench.TONE_SETTLE, bench.TONE_CARRIERS,
                                        offset=offset)
    try:
        figures = [audio.tone_figures(values[:, column], rate, TONE_HZ, level_dbfs, extra_noise_v)
                   for column in range(2)]
    except ValueError as error:
        fail(f"model run {name}: {error}")

    # A series is 26 MB and its figures are taken here, so it is deleted.
    (work / f"{name}.txt").unlink()
    return {"figures": figures, "cpu_s": cpu, "rate": rate, "left": values[:, 0].copy() if keep else None}


def crosstalk_run(work, name, settings, codes, frequency_hz, driven):
    """The idle channel's component against the driven one's, in dB, from the bench's short run."""
    rate, values, cpu = bench.run_model(work, name, settings, codes, bench.SHORT_SETTLE, bench.SHORT_CARRIERS)
    _, _, ratio_db = bench.crosstalk(values, rate, frequency_hz, driven)
    (work / f"{name}.txt").unlink()
    return {"crosstalk_db": ratio_db, "cpu_s": cpu}


def jitter_allowed(points, limit_db):
    """Jitter at which the dynamic range falls to limit_db, from (jitter, DR) points, or None when no two
    neighbouring points bracket it. Between them the noise power is taken as linear in the jitter's square."""
    ordered = sorted(points)
    for (low_ps, low_db), (high_ps, high_db) in zip(ordered, ordered[1:]):
        if low_db >= limit_db >= high_db:
            low_power, high_power, limit_power = (10 ** (-value / 10) for value in (low_db, high_db, limit_db))
            if high_power == low_power:
                return low_ps
            share = (limit_power - low_power) / (high_power - low_power)
            return math.sqrt(low_ps ** 2 + share * (high_ps ** 2 - low_ps ** 2))
    return None


def run_all(jobs):
    """Results of (function, arguments) jobs, at most WORKERS at once; the first failure stops the rest."""
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future in done and future.exception() is not None:
                for other in futures:
                    other.cancel()
                raise future.exception()
        return [future.result() for future in futures]


# SPECTRUM PLOT

def plot_spectrum(path, rate, values, full_scale_v, title):
    """Spectrum of one channel in dB against a full-scale sine, a small PNG."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        fail("matplotlib is missing (python3 -m pip install matplotlib)")
    frequency, power = audio.spectrum(values, rate)
    shown = (frequency >= PLOT_LOW_HZ) & (frequency <= PLOT_HIGH_HZ)
    level = 10 * np.log10((power[shown] + 1e-30) / (full_scale_v ** 2 / 2))
    resolution = rate / len(values)

    figure, axes = plt.subplots(figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    axes.semilogx(frequency[shown], level, linewidth=0.4, color="tab:blue")
    axes.axvspan(audio.AUDIO_LOW_HZ, audio.AUDIO_HIGH_HZ, color="0.92", zorder=0, label="audio band")
    axes.set_xlim(PLOT_LOW_HZ, PLOT_HIGH_HZ)
    axes.set_ylim(-200, 0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(f"dBFS in a {resolution:g} Hz bin")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_MAX_BYTES:
        fail(f"{path} is {size} bytes, more than {PLOT_MAX_BYTES}")


# RECORD

def level_name(level_dbfs):
    return f"m{abs(level_dbfs):g}" if level_dbfs < 0 else f"p{level_dbfs:g}"


def power_difference_db(total_db, floor_db):
    """The part of total_db that floor_db lacks, both in dB of the same reference, or None if none."""
    if total_db <= floor_db:
        return None
    return 10 * math.log10(10 ** (total_db / 10) - 10 ** (floor_db / 10))


def write_record(path, command, parameters, corner, settings, noise_v, results, spectrum_figures, timing):
    levels, floors, ranges = results["levels"], results["floors"], results["ranges"]
    crosstalk, jitters = results["crosstalk"], results["jitters"]
    worse_thdn = {level: max(figure["thdn_db"] for figure in result["figures"]) for level, result in levels}
    floor_thdn = {level: max(figure["thdn_db"] for figure in result["figures"]) for level, result in floors}
    range_db = {offset: min(figure["dr_db"] for figure in result["figures"]) for offset, result in ranges}
    misses = [offset for offset, value in range_db.items() if value < RANGE_LIMIT_DB]
    low = min(range_db, key=range_db.get)
    high = max(range_db, key=range_db.get)
    jitter_db = {jitter: min(figure["dr_db"] for figure in result["figures"]) for jitter, result in jitters}
    allowed_ps = jitter_allowed(jitter_db.items(), RANGE_LIMIT_DB)

    lines = [f"Generated by `{command}` from `{relative(parameters)}` (settings characterised at {corner}).", "",
             f"# Model records at {corner}", ""]
    lines += [
        "These are the runs of the behavioural model that are too long for CI. Every run plays a 1 kHz tone from "
        "the sigma-delta modulator (model/modulator.py) through hd_pwm and the real-number channels, settles for "
        f"{bench.TONE_SETTLE} carriers ({duration(bench.TONE_SETTLE)}) and records {bench.TONE_CARRIERS} carriers "
        f"({duration(bench.TONE_CARRIERS)}, one sample a carrier). Noise is A-weighted over 20 Hz to 20 kHz, and the output network's noise from the ngspice "
        f".noise table (`{relative(timing['noise_table'])}`, {1e9 * noise_v:.1f} nV A-weighted, an estimate) is "
        "added in power to every figure. The model holds no transistor noise of its own. Unless a section says "
        f"otherwise, every PWM edge carries {settings['jitter_ps']:g} ps rms of master-clock jitter (seed "
        f"{settings['seed']}), the input condition of the datasheet.", ""]

    lines += ["## Settings", "", "| Setting | Value |", "| --- | --- |"]
    lines += [f"| {key} | {value:.6g} |" for key, value in settings.items()]
    lines.append("")

    lines += ["## THD+N against level", "",
              f"Both channels at offset {bench.OFFSET}. The worse channel is the figure. Each level runs twice, "
              f"with the characterised pump_rout ({settings['pump_rout']:.3g} ohm) and with pump_rout at "
              f"{PUMP_FLOOR_OHM:g} ohm, which leaves the PVDD source, the pins, the dead time and the noise. The "
              "rail's share is the difference of the two in power, where the first is the higher. Clipped codes "
              "are those that the modulator held at 0 or 32, counted over both channels and the whole code file.",
              "",
              "| Level (dBFS) | THD+N left (dB) | THD+N right (dB) | THD+N (dB) | "
              f"THD+N, pump at {PUMP_FLOOR_OHM:g} ohm (dB) | Rail's share (dB) | Clipped codes |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for level, result in levels:
        left, right = (figure["thdn_db"] for figure in result["figures"])
        share = power_difference_db(worse_thdn[level], floor_thdn[level])
        lines.append(f"| {level:g} | {left:.1f} | {right:.1f} | {worse_thdn[level]:.1f} | {floor_thdn[level]:.1f} | "
                     f"{'none' if share is None else f'{share:.1f}'} | {result['clipped']} |")
    lines.append("")

    lines += ["## Crosstalk against frequency", "",
              f"A {bench.CROSSTALK_DBFS:g} dBFS tone in one channel and mid code (16 + 16 ticks) in the other, "
              f"settled for {bench.SHORT_SETTLE} carriers ({duration(bench.SHORT_SETTLE)}) and recorded for "
              f"{bench.SHORT_CARRIERS} carriers ({duration(bench.SHORT_CARRIERS)}). The figure is the idle channel's component at the tone frequency against the driven "
              "channel's, each from a least-squares sine fit, and the worse direction is the last column.", "",
              "| Frequency (Hz) | Left to right (dB) | Right to left (dB) | Crosstalk (dB) |",
              "| --- | --- | --- | --- |"]
    for frequency_hz, (left, right) in crosstalk:
        lines.append(f"| {frequency_hz:g} | {left['crosstalk_db']:.1f} | {right['crosstalk_db']:.1f} | "
                     f"{max(left['crosstalk_db'], right['crosstalk_db']):.1f} |")
    lines.append("")

    lines += ["## Dynamic range against channel offset", "",
              f"The tone at {RANGE_DBFS:g} dBFS, with the right channel's carrier started the given number of "
              f"ticks after the left's. The worse channel is the figure, and the dynamic_range row asks for at "
              f"least {RANGE_LIMIT_DB:g} dB. It lies between {range_db[low]:.2f} dB (offset {low}) and "
              f"{range_db[high]:.2f} dB (offset {high}).", ""]
    if misses:
        lines += [f"**{len(misses)} of {len(range_db)} offsets miss the {RANGE_LIMIT_DB:g} dB limit: "
                  f"{', '.join(str(offset) for offset in misses)}.**", ""]
    else:
        lines += [f"Every offset meets the {RANGE_LIMIT_DB:g} dB limit.", ""]
    lines += ["| Offset (ticks) | DR left (dB) | DR right (dB) | DR (dB) | Result |", "| --- | --- | --- | --- | --- |"]
    for offset, result in ranges:
        left, right = (figure["dr_db"] for figure in result["figures"])
        verdict = f"**miss, below {RANGE_LIMIT_DB:g} dB**" if range_db[offset] < RANGE_LIMIT_DB else "met"
        lines.append(f"| {offset} | {left:.2f} | {right:.2f} | {range_db[offset]:.2f} | {verdict} |")
    lines.append("")

    lines += ["## Dynamic range against jitter", "",
              f"The tone at {RANGE_DBFS:g} dBFS and offset {bench.OFFSET}, with every PWM edge of each channel "
              "moved by its own Gaussian draw of the given rms. The worse channel is the figure."]
    if allowed_ps is None:
        lines += ["", f"No two neighbouring runs bracket {RANGE_LIMIT_DB:g} dB, so the jitter that it allows is not "
                  f"stated: the range is {jitter_db[min(jitter_db)]:.2f} dB at {min(jitter_db):g} ps and "
                  f"{jitter_db[max(jitter_db)]:.2f} dB at {max(jitter_db):g} ps.", ""]
    else:
        lines += ["", f"{RANGE_LIMIT_DB:g} dB allows {allowed_ps:.0f} ps rms, interpolated between the two runs "
                  "that bracket it with the noise power taken as linear in the square of the jitter.", ""]
    lines += ["| Jitter (ps rms) | DR left (dB) | DR right (dB) | DR (dB) |", "| --- | --- | --- | --- |"]
    for jitter, result in jitters:
        left, right = (figure["dr_db"] for figure in result["figures"])
        lines.append(f"| {jitter:g} | {left:.2f} | {right:.2f} | {jitter_db[jitter]:.2f} |")
    lines.append("")

    lines += ["## Spectrum", "",
              f"`{relative(timing['plot'])}` is the left channel at {RANGE_DBFS:g} dBFS and offset {bench.OFFSET}, "
              f"the whole record under a 4-term Blackman-Harris window, in dB against a full-scale sine of "
              f"{spectrum_figures['full_scale_v']:.4f} V peak. Its noise is {1e6 * spectrum_figures['noise_v']:.3f} uV "
              f"A-weighted, so DR is {spectrum_figures['dr_db']:.2f} dB.", ""]

    runs = timing["model_runs"]
    lines += ["## Runs", "",
              f"{timing['code_files']} code files and {runs} model runs, at most {WORKERS} at a time, "
              f"took {timing['wall_s'] / 60:.1f} minutes. The modulator used {timing['codes_cpu_s']:.0f} CPU seconds "
              f"and the model {timing['model_cpu_s']:.0f}.", ""]
    Path(path).write_text("\n".join(lines))


# MAIN

def parse(arguments):
    parser = argparse.ArgumentParser(prog="records.py", description="Long model records: THD+N, crosstalk, DR and spectrum.")
    parser.add_argument("--parameters", required=True, help="model_parameters.txt from the model bench")
    parser.add_argument("--noise", required=True, help="noise.txt, the output network's .noise table")
    parser.add_argument("--work", required=True, help="scratch folder under build/")
    parser.add_argument("--doc", required=True, help="markdown record to write")
    parser.add_argument("--plot", required=True, help="spectrum PNG to write")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    command = shlex.join(["python3", "model/records.py"] + (sys.argv[1:] if arguments is None else arguments))
    start = time.monotonic()
    corner = corner_of(options.parameters)
    settings = bench.read_parameters(options.parameters)
    noise_v = network_noise(options.noise)
    if not bench.MODEL.is_file():
        fail(f"missing model image {relative(bench.MODEL)}; run make model")
    for output in (options.doc, options.plot):
        if not Path(output).resolve().parent.is_dir():
            fail(f"no folder for {output}")
    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # CODE FILES
    code_files = {level: work / f"tone_{level_name(level)}_1k.txt" for level in LEVELS_DBFS}
    directions = [(frequency_hz, driven, f"{frequency_hz:g}hz_{channel}")
                  for frequency_hz in CROSSTALK_HZ for driven, channel in enumerate(bench.CHANNELS)]
    crosstalk_files = {(frequency_hz, driven): work / f"tone_{level_name(bench.CROSSTALK_DBFS)}_{suffix}.txt"
                       for frequency_hz, driven, suffix in directions}
    code_jobs = [(make_codes, (code_files[level], level)) for level in LEVELS_DBFS]
    code_jobs += [(make_codes, (path, bench.CROSSTALK_DBFS, frequency_hz, CROSSTALK_SAMPLES,
                                bench.CHANNELS[1 - driven]))
                  for (frequency_hz, driven), path in crosstalk_files.items()]
    made = run_all(code_jobs)
    clipped = {level: result[0] for level, result in zip(LEVELS_DBFS, made)}
    codes_cpu = sum(result[1] for result in made)

    # MODEL RUNS
    floor = {**settings, "pump_rout": PUMP_FLOOR_OHM}
    groups = {
        "levels": [(level, (tone_run, (work, f"level_{level_name(level)}", settings, code_files[level], level,
                                       bench.OFFSET, noise_v, level == RANGE_DBFS)))
                   for level in LEVELS_DBFS],
        "floors": [(level, (tone_run, (work, f"floor_{level_name(level)}", floor, code_files[level], level,
                                       bench.OFFSET, noise_v)))
                   for level in LEVELS_DBFS],
        "ranges": [(offset, (tone_run, (work, f"offset_{offset}", settings, code_files[RANGE_DBFS], RANGE_DBFS, offset,
                                        noise_v)))
                   for offset in OFFSETS],
        "crosstalk": [((frequency_hz, driven), (crosstalk_run, (work, f"crosstalk_{suffix}", settings,
                                                                crosstalk_files[frequency_hz, driven], frequency_hz,
                                                                driven)))
                      for frequency_hz, driven, suffix in directions],
        "jitters": [(jitter, (tone_run, (work, f"jitter_{jitter:g}ps", {**settings, "jitter_ps": jitter},
                                         code_files[RANGE_DBFS], RANGE_DBFS, bench.OFFSET, noise_v)))
                    for jitter in JITTERS_PS],
    }
    outcomes = run_all([job for group in groups.values() for _, job in group])
    model_cpu = sum(result["cpu_s"] for result in outcomes)
    ordered = iter(outcomes)
    results = {name: [(key, next(ordered)) for key, _ in group] for name, group in groups.items()}
    for level, result in results["levels"]:
        result["clipped"] = clipped[level]
    by_direction = dict(results["crosstalk"])
    results["crosstalk"] = [(frequency_hz, (by_direction[frequency_hz, 0], by_direction[frequency_hz, 1]))
                            for frequency_hz in CROSSTALK_HZ]
    levels = results["levels"]

    # SPECTRUM
    spectrum_run = dict(levels)[RANGE_DBFS]
    left = spectrum_run["figures"][0]
    plot_spectrum(options.plot, spectrum_run["rate"], spectrum_run["left"], left["full_scale_v"],
                  f"Model run at {corner}: left output, 1 kHz at {RANGE_DBFS:g} dBFS, "
                  f"DR {left['dr_db']:.1f} dB A-weighted")

    timing = {"wall_s": time.monotonic() - start, "codes_cpu_s": codes_cpu, "model_cpu_s": model_cpu,
              "code_files": len(code_jobs), "model_runs": sum(len(group) for group in groups.values()),
              "noise_table": options.noise, "plot": options.plot}
    write_record(options.doc, command, options.parameters, corner, settings, noise_v, results, left, timing)

    for level, result in levels:
        print(f"thdn_{level_name(level)}_db = {max(figure['thdn_db'] for figure in result['figures']):.3f}")
    for level, result in results["floors"]:
        print(f"thdn_floor_{level_name(level)}_db = {max(figure['thdn_db'] for figure in result['figures']):.3f}")
    for offset, result in results["ranges"]:
        print(f"dr_offset_{offset}_db = {min(figure['dr_db'] for figure in result['figures']):.3f}")
    for frequency_hz, pair in results["crosstalk"]:
        print(f"crosstalk_{frequency_hz:g}hz_db = {max(result['crosstalk_db'] for result in pair):.3f}")
    jitter_db = {jitter: min(figure["dr_db"] for figure in result["figures"]) for jitter, result in results["jitters"]}
    for jitter, value in jitter_db.items():
        print(f"dr_jitter_{jitter:g}ps_db = {value:.3f}")
    allowed_ps = jitter_allowed(jitter_db.items(), RANGE_LIMIT_DB)
    if allowed_ps is not None:
        print(f"jitter_at_{RANGE_LIMIT_DB:g}db_ps = {allowed_ps:.1f}")
    print(f"wall_s = {timing['wall_s']:.1f}")
    print(f"model_cpu_s = {timing['model_cpu_s']:.1f}")
    print(f"codes_cpu_s = {codes_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ValueError, OSError, BrokenProcessPool) as error:
        print(f"records: {' '.join(str(error).split())}", file=sys.stderr)
        sys.exit(1)
