#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import audio  # noqa: E402

MODEL = ROOT / "build" / "model" / "obj" / "hd_model"
TONE_CODES = ROOT / "build" / "model" / "tone_m60_1k.txt"
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# CHARACTERISATION FIGURES
CHANNEL = ["rise_delay_ns", "rise_dead_ns", "fall_delay_ns", "fall_dead_ns", "ron_p", "ron_n", "diode_v"]
PUMP = ["rout_ohm"]
OUTPUT = ["pos_v", "neg_v"]
SETTINGS = ["vdd", *CHANNEL, "pump_rout"]

# MODEL RUNS
OFFSET = 16
SETTLE_CARRIERS = 1300    # 0.85 ms, the filter's ring (34 kHz, Q near 7) down by far more than 1e-5
DC_CARRIERS = 1024
TONE_SETTLE = 30720       # 20 ms
TONE_CARRIERS = 768000    # 0.5 s at one sample a carrier
TONE_HZ = 1000.0
TONE_DBFS = -60.0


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
    if returncode != 0:
        fail(f"model run {name} exited with {returncode}: "
             f"{(work / f'{name}.log').read_text(errors='replace').strip()[-300:]}")
    rate, values = audio.read_series(out)
    if len(values) != carriers or values.shape[1] != 2:
        fail(f"model run {name} wrote {len(values)} samples of {values.shape[1]} channels, not {carriers} of 2")
    return rate, values, cpu


def dc_output(work, name, settings, pair):
    codes = work / f"{name}_codes.txt"
    codes.write_text(f"# {name}: both channels at {pair[0]} + {pair[1]} ticks\n{pair[0]} {pair[1]} {pair[0]} {pair[1]}\n")
    _, values, cpu = run_model(work, name, settings, codes, SETTLE_CARRIERS, DC_CARRIERS, repeat=True)
    means = values[-200:].mean(axis=0)
    return means, cpu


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
    if not TONE_CODES.is_file():
        fail(f"missing tone code file {TONE_CODES}; run make build")

    # TRANSISTOR OUTPUT, BESIDE THE CHARACTERISATION
    # The output deck takes about two thirds of the bench's ngspice time, so it runs in a second process
    # while the short characterisation decks run one after the other: two single-threaded ngspice runs at
    # most, each counting its own CPU. A circuit that no longer fits the settled table (a planted fault,
    # say) leaves the transistor output unmeasured: the bench then prints the characterisation and dr_db
    # but no agreement, so that row fails.
    def transistor_output():
        try:
            return (*run_deck("output", "benches/output.spice", work, header, netlist, OUTPUT), None)
        except UnsettledError as error:
            return None, error.cpu, str(error)

    with ThreadPoolExecutor(1) as background:
        output_run = background.submit(transistor_output)
        characterisation = characterise(work, header, netlist)
        transistor, output_cpu, unsettled = output_run.result()
    channel, pump, noise_v, channel_cpu, pump_cpu, noise_cpu = characterisation

    # MODEL
    settings = {"vdd": vdd, **{key: channel[key] for key in CHANNEL}, "pump_rout": pump["rout_ohm"]}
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

    # FIGURES
    figures = {
        "rise_delay_ns": channel["rise_delay_ns"],
        "rise_dead_ns": channel["rise_dead_ns"],
        "fall_delay_ns": channel["fall_delay_ns"],
        "fall_dead_ns": channel["fall_dead_ns"],
        "diode_v": channel["diode_v"],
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
        "full_scale_v": min(figure["full_scale_v"] for figure in channels),
        "channel_cpu_s": channel_cpu,
        "pump_cpu_s": pump_cpu,
        "noise_cpu_s": noise_cpu,
        "output_cpu_s": output_cpu,
        "model_cpu_s": positive_cpu + negative_cpu + tone_cpu,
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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
