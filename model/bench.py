#!/usr/bin/env python3
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import audio  # noqa: E402
import steps  # noqa: E402

MODEL = ROOT / "build" / "model" / "obj" / "hd_model"
CODES = ROOT / "build" / "model"
TONE_CODES = CODES / "tone_m60_1k.txt"
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# CHARACTERISATION FIGURES
CHANNEL = ["rise_delay_ns", "rise_dead_ns", "fall_delay_ns", "fall_dead_ns", "ron_p", "ron_n", "diode_v", "switch_pf"]
PUMP = ["rout_ohm"]
OUTPUT = ["pos_v", "neg_v"]
SETTINGS = ["vdd", *CHANNEL, "pump_rout", "jitter_ps", "seed"]
TIMING = ["rise_delay_ns", "rise_dead_ns", "fall_delay_ns", "fall_dead_ns"]

# INPUT CONDITION
JITTER_PS = 10.0  # master-clock rms jitter that the datasheet states, a conservative figure for an SoC audio PLL
SEED = 1

# MODEL RUNS
OFFSET = 16
SETTLE_CARRIERS = 1300    # 0.85 ms, the filter's ring (34 kHz, Q near 7) down by far more than 1e-5
DC_CARRIERS = 1024
TONE_SETTLE = 30720       # 20 ms
TONE_CARRIERS = 768000    # 0.5 s at one sample a carrier
TONE_HZ = 1000.0
TONE_DBFS = -60.0

# STEREO FIGURES
SHORT_SETTLE = 7680      # 5 ms, many times the filter's ring and the rail's time constants
SHORT_CARRIERS = 153600  # 0.1 s, 100 periods of 1 kHz
CROSSTALK_DBFS = 0.0
CROSSTALK_CODES = (CODES / "tone_0_1k_left.txt", CODES / "tone_0_1k_right.txt")  # by driven channel
THD_N_DBFS = -1.5
THD_N_CODES = CODES / "tone_m1.5_1k.txt"
RIPPLE_MV = 100.0  # peak to peak on the regulator output
RIPPLE_HZ = (217.0, 1000.0)
LEVEL_TOLERANCE_DB = 2.0  # a driven tone against the full scale of the dr_db run
FIT_FLOOR = 1e-12  # a fitted component below this share of the record's largest sample is rounding error
CHANNELS = ("left", "right")


class BenchError(Exception):
    pass


class UnsettledError(BenchError):
    """The output deck ran but found its outputs drifting from a stale settled start."""

    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def fail(message):
    raise BenchError(message)


def run_counted(arguments, folder, log_path):
    """Runs one program to its end and returns its exit code and its own CPU seconds, read from its
    rusage at wait, so that two runs at once each count only their own time."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


# DECKS

def flatten(path, netlist_cells, seen=()):
    """The deck's lines with its includes inlined; cells that the netlist defines are left out."""
    path = path.resolve()
    if path in seen:
        fail(f"{path} includes itself")
    if not path.is_file():
        fail(f"missing deck file {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1].strip("'\"")).resolve()
            if target.parent == ROOT / "cells" and target.stem in netlist_cells:
                continue
            lines.extend(flatten(target, netlist_cells, seen + (path,)))
        elif words and words[0].lower() in (".lib", ".end"):
            continue
        else:
            lines.append(line)
    return lines


def defined_cells(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def library_cells(names):
    """The kit's standard-cell subcircuits that a deck uses and the netlist lacks."""
    if not names:
        return []
    if not CELL_LIBRARY.is_file():
        fail(f"missing standard-cell netlist {CELL_LIBRARY}")
    found, lines, keep = set(), [], False
    for line in CELL_LIBRARY.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in names
            if keep:
                found.add(words[1].lower())
        if keep:
            lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    if found != names:
        fail(f"standard cells not in the kit's netlist: {', '.join(sorted(names - found))}")
    return lines


def compose(deck, header, netlist):
    netlist_text = netlist.read_text()
    cells = defined_cells(netlist_text)
    body = flatten(ROOT / deck, cells)
    used = {word.lower() for line in body for word in line.split()
            if word.lower().startswith("sky130_fd_sc_hd__")}
    extra = library_cells(used - cells - defined_cells("\n".join(body)))
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + extra + body[1:] + [".end", ""])


def run_deck(name, deck, work, header, netlist, wanted, extra_lines=()):
    """Runs one deck in its own folder and returns its figures and the CPU seconds of its ngspice."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(deck, header, netlist)
    if extra_lines:
        title, rest = text.split("\n", 1)
        text = "\n".join([title, *extra_lines, rest])
    (folder / "run.sp").write_text(text)
    return run_ngspice(name, folder, wanted)


def run_ngspice(name, folder, wanted):
    """Runs folder/run.sp in batch mode and returns its figures and the CPU seconds of its ngspice."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    returncode, cpu = run_counted(["ngspice", "-b", "run.sp"], folder, folder / "run.log")
    output = (folder / "run.log").read_text(errors="replace")
    if returncode != 0:
        drift = re.search(r"^output: the outputs drift ([0-9.]+) mV", output, re.MULTILINE)
        if drift:
            raise UnsettledError(f"{name}: the outputs drift {drift.group(1)} mV across the window, so the "
                                 f"settled table does not fit this circuit (see {folder / 'run.log'})", cpu)
        fail(f"{name}: ngspice exited with {returncode} (see {folder / 'run.log'})")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{name}: cannot read '{line.strip()}'")
    missing = [key for key in wanted if key not in figures]
    if missing:
        fail(f"{name}: no figure {', '.join(missing)} (see {folder / 'run.log'})")
    return figures, cpu


# MODEL

def run_model(work, name, settings, codes, skip, carriers, repeat=False, offset=OFFSET):
    """Runs the Verilator model and returns its series and CPU seconds."""
    if not MODEL.is_file():
        fail(f"missing model image {MODEL}; run make build")
    out = work / f"{name}.txt"
    arguments = [str(MODEL)] + [f"+{key}={value!r}" for key, value in settings.items()]
    arguments += [f"+offset={offset}", f"+skip={skip}", f"+carriers={carriers}", f"+codes={codes}", f"+out={out}"]
    if repeat:
        arguments.append("+repeat")
    returncode, cpu = run_counted(arguments, work, work / f"{name}.log")
    log = (work / f"{name}.log").read_text(errors="replace")
    if returncode != 0:
        fail(f"model run {name} exited with {returncode}: {log.strip()[-300:]}")

    # The ripple settings are optional in the model, so a misspelt one would pass unseen.
    if settings.get("ripple_mv", 0) > 0 and "hd_model: PVDD ripple" not in log:
        fail(f"model run {name} did not apply the PVDD ripple (see {work / f'{name}.log'})")
    rate, values = audio.read_series(out)
    if len(values) != carriers or values.shape[1] != 2:
        fail(f"model run {name} wrote {len(values)} samples of {values.shape[1]} channels, not {carriers} of 2")
    return rate, values, cpu


def dc_output(work, name, settings, pair):
    return dc_codes(work, name, settings, f"{pair[0]} {pair[1]} {pair[0]} {pair[1]}")


def dc_codes(work, name, settings, line):
    """Both earpieces' DC voltages with the code line left_a left_b right_a right_b held."""
    codes = work / f"{name}_codes.txt"
    codes.write_text(f"# {name}: codes {line} held\n{line}\n")
    _, values, cpu = run_model(work, name, settings, codes, SETTLE_CARRIERS, DC_CARRIERS, repeat=True)
    means = values[-200:].mean(axis=0)
    return means, cpu


def step_states(work, name, settings):
    """The model's DC state of each board of the timing agreement deck, and the CPU seconds."""
    states, cpu = {}, 0.0
    for board in steps.BOARDS:
        (left, right), used = dc_codes(work, f"{name}_{board}", settings, steps.codes_line(board))
        hold = steps.hold_estimate(board, (left, right), settings["vdd"], settings["pump_rout"])
        states[board] = {"hold": hold, "left": float(left), "right": float(right)}
        cpu += used
    return states, cpu


def check_codes(path, frequency_hz, level_dbfs, carriers, idle=None):
    """Fails unless the modulator command in a code file's first line made the wanted tone."""
    path = Path(path)
    if not path.is_file():
        fail(f"missing code file {path}; run make model")
    with open(path, errors="replace") as handle:
        first = handle.readline()
    prefix = "# generated by:"
    if not first.startswith(prefix):
        fail(f"{path}: the first line names no modulator command")
    words = shlex.split(first[len(prefix):])
    options = {}
    for index, word in enumerate(words):
        if word.startswith("--"):
            following = words[index + 1] if index + 1 < len(words) else "--"
            options[word[2:]] = True if following.startswith("--") else following
    try:
        made = (float(options["frequency"]), float(options["level"]), int(options["samples"]))
    except (KeyError, ValueError):
        fail(f"{path}: the modulator command has no readable frequency, level and samples")
    if made[:2] != (frequency_hz, level_dbfs) or options.get("idle") != idle:
        fail(f"{path} holds {made[0]:g} Hz at {made[1]:g} dBFS with idle channel {options.get('idle')}, "
             f"not {frequency_hz:g} Hz at {level_dbfs:g} dBFS with idle channel {idle}; run make model")
    if made[2] < 2 * carriers:
        fail(f"{path} holds {made[2] // 2} carriers, the runs need {carriers}; run make model")


def component(values, rate, frequency_hz, name):
    """The component of one channel at frequency_hz, which must stand above rounding error."""
    try:
        amplitude_v = audio.sine_amplitude(values, rate, frequency_hz)
    except ValueError as error:
        fail(f"{name}: {error}")
    if not amplitude_v > FIT_FLOOR * np.max(np.abs(values)):
        fail(f"{name}: no component at {frequency_hz:g} Hz above rounding error")
    return amplitude_v


def crosstalk(values, rate, frequency_hz, driven):
    """The driven and the idle channel's component at frequency_hz, and the idle one against the driven in dB."""
    driven_v = component(values[:, driven], rate, frequency_hz, f"crosstalk, driven {CHANNELS[driven]} channel")
    idle_v = component(values[:, 1 - driven], rate, frequency_hz, f"crosstalk, idle {CHANNELS[1 - driven]} channel")
    return driven_v, idle_v, 20 * math.log10(idle_v / driven_v)


def check_level(name, amplitude_v, full_scale_v, level_dbfs):
    error_db = 20 * math.log10(amplitude_v / full_scale_v) - level_dbfs
    if not abs(error_db) <= LEVEL_TOLERANCE_DB:
        fail(f"{name}: the driven tone is {amplitude_v:.4g} V, {error_db:+.1f} dB from {level_dbfs:g} dBFS of "
             f"the {full_scale_v:.4g} V full scale")


def crosstalk_runs(work, settings, full_scale_v):
    """Crosstalk in each direction from a 0 dBFS 1 kHz tone in one channel and mid code in the other."""
    ratios, cpu = [], 0.0
    for driven, codes in enumerate(CROSSTALK_CODES):
        name = f"model_crosstalk_{CHANNELS[driven]}"
        rate, values, run_cpu = run_model(work, name, settings, codes, SHORT_SETTLE, SHORT_CARRIERS)
        driven_v, _, ratio_db = crosstalk(values, rate, TONE_HZ, driven)
        check_level(name, driven_v, full_scale_v, CROSSTALK_DBFS)
        ratios.append(ratio_db)
        cpu += run_cpu
    return ratios, cpu


def thd_n_run(work, settings, full_scale_v, noise_v):
    """THD+N of each channel, A-weighted, with both at -1.5 dBFS 1 kHz."""
    rate, values, cpu = run_model(work, "model_thd_n", settings, THD_N_CODES, SHORT_SETTLE, SHORT_CARRIERS)
    thd_n = []
    for column, channel in enumerate(CHANNELS):
        try:
            figures = audio.tone_figures(values[:, column], rate, TONE_HZ, THD_N_DBFS, extra_noise_v=noise_v)
        except ValueError as error:
            fail(f"model_thd_n, {channel} channel: {error}")
        check_level(f"model_thd_n, {channel} channel", figures["fundamental_v"], full_scale_v, THD_N_DBFS)
        thd_n.append(figures["thdn_db"])
    return thd_n, cpu


def psrr_runs(work, settings):
    """Each channel's output at the ripple frequency against the PVDD ripple, both idle at mid code."""
    codes = work / "model_psrr_codes.txt"
    codes.write_text("# model_psrr: both channels at 16 + 16 ticks\n16 16 16 16\n")
    ripple_v = RIPPLE_MV * 1e-3 / 2
    rejection, cpu = {}, 0.0
    for frequency_hz in RIPPLE_HZ:
        name = f"model_psrr_{frequency_hz:g}hz"
        ripple = {**settings, "ripple_mv": RIPPLE_MV, "ripple_hz": frequency_hz}
        rate, values, run_cpu = run_model(work, name, ripple, codes, SHORT_SETTLE, SHORT_CARRIERS, repeat=True)
        cpu += run_cpu
        for column, channel in enumerate(CHANNELS):
            output_v = component(values[:, column], rate, frequency_hz, f"{name}, {channel} channel")
            rejection[frequency_hz, channel] = 20 * math.log10(output_v / ripple_v)
    return rejection, cpu


def write_parameters(path, settings, corner):
    lines = [f"# generated by model/bench.py: the model's settings characterised at {corner}"]
    lines += [f"{key} = {value:.9g}" for key, value in settings.items()]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Model settings from a file that write_parameters made."""
    path = Path(path)
    if not path.is_file():
        fail(f"missing parameter file {path}")
    settings = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            fail(f"{path} line {number}: not 'name = number'")
        settings[match.group(1)] = float(match.group(2))
    missing = [key for key in SETTINGS if key not in settings]
    if missing:
        fail(f"{path}: no {', '.join(missing)}")
    if not settings["seed"].is_integer():
        fail(f"{path}: the seed must be an integer, got {settings['seed']:g}")
    settings["seed"] = int(settings["seed"])
    return {key: settings[key] for key in SETTINGS}


def characterise(work, header, netlist):
    """The channel's timing and on-resistance, the pump's output resistance and the network noise."""
    channel, channel_cpu = run_deck("channel", "benches/model_channel.spice", work, header, netlist, CHANNEL)
    pump, pump_cpu = run_deck("pump", "benches/model_pump.spice", work, header, netlist, PUMP)
    switch_ohm = 0.5 * (channel["ron_p"] + channel["ron_n"])
    noise_lines = [f".param switch_ohm={switch_ohm:.6g}"]
    noise_folder = work / "noise"
    _, noise_cpu = run_deck("noise", "benches/model_noise.spice", work, header, netlist, [], noise_lines)
    noise_v = audio.noise_a_rms(*audio.read_noise_table(noise_folder / "noise.txt"))
    return channel, pump, noise_v, channel_cpu, pump_cpu, noise_cpu


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; the bench runs under signoff")
    return value


def main():
    work = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd = float(environment("SIGNOFF_VDD"))
    for path in (header, netlist):
        if not path.is_file():
            fail(f"missing {path}")
    check_codes(TONE_CODES, TONE_HZ, TONE_DBFS, TONE_SETTLE + TONE_CARRIERS)
    for idle, codes in zip(reversed(CHANNELS), CROSSTALK_CODES):
        check_codes(codes, TONE_HZ, CROSSTALK_DBFS, SHORT_SETTLE + SHORT_CARRIERS, idle)
    check_codes(THD_N_CODES, TONE_HZ, THD_N_DBFS, SHORT_SETTLE + SHORT_CARRIERS)

    # TRANSISTOR OUTPUT AND CHARACTERISATION
    # Every ngspice run of the bench runs after the last, in the one core that signoff gives a run. A
    # circuit that no longer fits the settled table (a planted fault, say) leaves the transistor output
    # unmeasured: the bench then prints the characterisation and dr_db but no agreement, so that row fails.
    try:
        transistor, output_cpu = run_deck("output", "benches/output.spice", work, header, netlist, OUTPUT)
        unsettled = None
    except UnsettledError as error:
        transistor, output_cpu, unsettled = None, error.cpu, str(error)
    characterisation = characterise(work, header, netlist)
    channel, pump, noise_v, channel_cpu, pump_cpu, noise_cpu = characterisation

    # MODEL
    settings = {"vdd": vdd, **{key: channel[key] for key in CHANNEL}, "pump_rout": pump["rout_ohm"],
                "jitter_ps": JITTER_PS, "seed": SEED}
    write_parameters(work / "model_parameters.txt", settings, environment("SIGNOFF_CORNER"))
    positive, positive_cpu = dc_output(work, "model_positive", settings, (29, 30))
    negative, negative_cpu = dc_output(work, "model_negative", settings, (2, 3))
    model_pos = float(positive.min())
    model_neg = float(-negative.max())
    if transistor:
        agree, worst_sign = audio.agreement_pct({"pos": model_pos, "neg": model_neg},
                                                {"pos": transistor["pos_v"], "neg": transistor["neg_v"]})
    rate, tone, tone_cpu = run_model(work, "model_tone", settings, TONE_CODES, TONE_SETTLE, TONE_CARRIERS)
    channels = [audio.tone_figures(tone[:, column], rate, TONE_HZ, TONE_DBFS, extra_noise_v=noise_v)
                for column in range(2)]
    quiet = [audio.tone_figures(tone[:, column], rate, TONE_HZ, TONE_DBFS) for column in range(2)]
    full_scale_v = min(figure["full_scale_v"] for figure in channels)

    # TIMING AGREEMENT
    # The DC step across pair sums where an edge turns between soft and hard, on transistors started from
    # the model's own DC states, against the model. The same steps from the model with every delay and
    # dead time at 0 give the share of each step that timing makes, on transistors and on the model.
    states, states_cpu = step_states(work, "model_steps", settings)
    untimed = {**settings, **{key: 0.0 for key in TIMING}}
    untimed_states, untimed_cpu = step_states(work, "model_steps_untimed", untimed)
    transistor_steps, steps_cpu = run_deck("steps", "benches/model_steps.spice", work, header, netlist,
                                           steps.FIGURES, steps.deck_parameters(states, vdd))

    # STEREO FIGURES
    crosstalk_db, crosstalk_cpu = crosstalk_runs(work, settings, full_scale_v)
    thd_n_db, thd_n_cpu = thd_n_run(work, settings, full_scale_v, noise_v)
    psrr_db, psrr_cpu = psrr_runs(work, settings)
    step_figures = steps.step_figures(transistor_steps, states)
    step_figures.update(steps.timing_share(transistor_steps, states, untimed_states))

    # FIGURES
    figures = {
        "rise_delay_ns": channel["rise_delay_ns"],
        "rise_dead_ns": channel["rise_dead_ns"],
        "fall_delay_ns": channel["fall_delay_ns"],
        "fall_dead_ns": channel["fall_dead_ns"],
        "diode_v": channel["diode_v"],
        "switch_pf": channel["switch_pf"],
        "ron_p_ohm": channel["ron_p"],
        "ron_n_ohm": channel["ron_n"],
        "pump_rout_ohm": pump["rout_ohm"],
        "network_noise_estimate_nv": 1e9 * noise_v,
        "model_pos_v": model_pos,
        "model_neg_v": model_neg,
        "dr_db": min(figure["dr_db"] for figure in channels),
        "dr_left_db": channels[0]["dr_db"],
        "dr_right_db": channels[1]["dr_db"],
        "dr_model_only_db": min(figure["dr_db"] for figure in quiet),
        "full_scale_v": full_scale_v,
        "jitter_ps": JITTER_PS,
        "crosstalk_db": max(crosstalk_db),
        "crosstalk_left_to_right_db": crosstalk_db[0],
        "crosstalk_right_to_left_db": crosstalk_db[1],
        "thd_n_db": max(thd_n_db),
        "thd_n_left_db": thd_n_db[0],
        "thd_n_right_db": thd_n_db[1],
        "psrr_db": max(psrr_db.values()),
        **{f"psrr_{frequency_hz:g}hz_db": max(psrr_db[frequency_hz, channel] for channel in CHANNELS)
           for frequency_hz in RIPPLE_HZ},
        **step_figures,
        "channel_cpu_s": channel_cpu,
        "pump_cpu_s": pump_cpu,
        "noise_cpu_s": noise_cpu,
        "output_cpu_s": output_cpu,
        "model_cpu_s": positive_cpu + negative_cpu + tone_cpu,
        "crosstalk_cpu_s": crosstalk_cpu,
        "thd_n_cpu_s": thd_n_cpu,
        "psrr_cpu_s": psrr_cpu,
        "steps_cpu_s": steps_cpu,
        "steps_model_cpu_s": states_cpu + untimed_cpu,
    }
    if transistor:
        figures.update(transistor_pos_v=transistor["pos_v"], transistor_neg_v=transistor["neg_v"], agree_pct=agree)
    figures["cpu_s"] = sum(value for key, value in figures.items() if key.endswith("_cpu_s"))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if transistor:
        print(f"agreement: worse sign {worst_sign}")
    else:
        print(f"model: no agreement figure: {unsettled}", file=sys.stderr)
    print("dr_db holds the output-network noise, an estimate from .noise")
    print(f"every model run moves each PWM edge by {JITTER_PS:g} ps rms of master-clock jitter")
    print(f"psrr_db is for {RIPPLE_MV:g} mVpp on PVDD with both channels at mid code")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
