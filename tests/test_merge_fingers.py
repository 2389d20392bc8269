import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)


def merged_devices(path):
    devices = {}
    for line in open(path):
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and "fet" in tokens[5]:
            values = {key: float(value) for key, value in (token.split("=") for token in tokens[6:])}
            devices[(tokens[5], tokens[2], tokens[4], values["l"])] = (tokens[1], tokens[3], values)
    return devices


def reversed_case(name, tmp_path):
    lines = open(os.path.join(CASES, name)).read().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    others = [line for line in lines if not line.startswith("X")]
    path = tmp_path / ("reversed_" + name)
    path.write_text("\n".join(others[:2] + devices[::-1] + others[2:]) + "\n")
    return path


# MERGING

def test_split_fingers_merge_with_areas_on_their_nets(tmp_path):
    result = run(os.path.join(CASES, "merge_split_fingers.spice"), tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert "devices in 6, devices out 2" in result.stdout
    devices = merged_devices(tmp_path / "out.spice")
    assert len(devices) == 2

    drain, source, nmos = devices[("sky130_fd_pr__nfet_g5v0d10v5", "ng", "vneg", 0.5)]
    assert (drain, source) == ("out", "vneg")
    assert nmos["w"] == pytest.approx(40) and nmos["nf"] == 4
    assert nmos["ad"] == pytest.approx(5.8) and nmos["as"] == pytest.approx(8.7)
    assert nmos["pd"] == pytest.approx(41.16) and nmos["ps"] == pytest.approx(61.74)

    # one finger with nf=2, one with m=2
    drain, source, pmos = devices[("sky130_fd_pr__pfet_g5v0d10v5", "pg", "pvdd", 0.5)]
    assert (drain, source) == ("out", "pvdd")
    assert pmos["w"] == pytest.approx(8) and pmos["nf"] == 4
    assert pmos["ad"] == pytest.approx(1.9) and pmos["as"] == pytest.approx(2.9)
    assert pmos["pd"] == pytest.approx(14.2) and pmos["ps"] == pytest.approx(20.4)
    assert " m=" not in open(tmp_path / "out.spice").read()


def test_output_keeps_header_and_repeats_exactly(tmp_path):
    source = os.path.join(CASES, "merge_split_fingers.spice")
    assert run(source, tmp_path / "first.spice").returncode == 0
    assert run(source, tmp_path / "second.spice").returncode == 0
    first = (tmp_path / "first.spice").read_bytes()
    assert first == (tmp_path / "second.spice").read_bytes()
    lines = first.decode().splitlines()
    assert "merge_fingers.py" in lines[0] and "merge_split_fingers.spice" in lines[0]
    assert ".subckt split out ng pg pvdd vneg" in lines
    assert lines[-1] == ".ends split"


def test_unequal_devices_stay_apart_in_both_orders(tmp_path):
    forward = os.path.join(CASES, "merge_unequal.spice")
    backward = reversed_case("merge_unequal.spice", tmp_path)
    results = []
    for index, source in enumerate((forward, backward)):
        result = run(source, tmp_path / f"out{index}.spice")
        assert result.returncode == 0, result.stderr
        assert "devices in 6, devices out 5" in result.stdout
        results.append(merged_devices(tmp_path / f"out{index}.spice"))
    assert results[0] == results[1]
    devices = results[0]
    assert devices[("sky130_fd_pr__nfet_g5v0d10v5", "ng", "vneg", 0.5)][2]["nf"] == 2
    for key in (("sky130_fd_pr__nfet_g5v0d10v5", "ng", "vneg", 1.0),
                ("sky130_fd_pr__nfet_g5v0d10v5", "ng2", "vneg", 0.5),
                ("sky130_fd_pr__nfet_01v8", "ng", "vneg", 0.5),
                ("sky130_fd_pr__nfet_g5v0d10v5", "ng", "pvdd", 0.5)):
        assert devices[key][2]["nf"] == 1 and devices[key][2]["w"] == 10


def test_capacitors_and_other_elements_kept(tmp_path):
    source = os.path.join(CASES, "merge_capacitors.spice")
    result = run(source, tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert "capacitors kept 4, total capacitance 7.41584 fF" in result.stdout
    written = open(tmp_path / "out.spice").read().splitlines()
    for line in open(source).read().splitlines():
        if line[:1] in ("C", "R", "X") and "nfet" not in line:
            assert line in written
    assert "devices out 1" in result.stdout


# BAD INPUT

@pytest.mark.parametrize("case", ["missing", "merge_garbled.spice", "merge_no_ends.spice",
                                  "merge_no_width.spice", "merge_bad_number.spice"])
def test_bad_input_fails_without_output(case, tmp_path):
    source = tmp_path / "missing.spice" if case == "missing" else os.path.join(CASES, case)
    target = tmp_path / "out.spice"
    target.write_text("stale\n")
    result = run(source, target)
    assert result.returncode != 0
    assert "merge_fingers: error:" in result.stderr
    assert not target.exists()
