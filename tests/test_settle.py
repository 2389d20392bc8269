import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settle  # noqa: E402

LIMITS = os.path.join(os.path.dirname(__file__), "..", "signoff", "headdrive.limits.toml")


def write_run(folder, corner, offset, skip=None, garble=None):
    path = folder / f"settle_{corner}" / "spec" / "settle" / corner
    path.mkdir(parents=True)
    lines = ["key = 1827", "idle_step_mv_l = 0.3"]
    for index, state in enumerate(settle.STATES):
        for number, quantity in enumerate(settle.QUANTITIES):
            name = f"{state}_{quantity}"
            if name == skip:
                continue
            value = "x1.5" if name == garble else f"{offset + 0.01 * (10 * index + number):.4f}"
            lines.append(f"{name} = {value}")
    (path / "run.log").write_text("\n".join(lines) + "\n")


def corner_value(text, name, key):
    line = next(line for line in text.splitlines() if line.startswith(f".param {name}="))
    match = re.search(rf"abs\(settled_key - {key}\) < 0.5 \? (\S+) :", line)
    return float(match.group(1))


def test_each_corner_gets_its_own_values(tmp_path):
    corners = settle.read_corners(LIMITS)
    for number, corner in enumerate(corners):
        write_run(tmp_path, corner["name"], number)
    assert settle.main([str(tmp_path), str(tmp_path / "settled.spice"), "--limits", LIMITS]) == 0
    text = (tmp_path / "settled.spice").read_text()
    # pos is the second state and load_r the fourth quantity: 0.01 * (10 + 3)
    assert corner_value(text, "pos_load_r", 1827) == pytest.approx(0.13)
    assert corner_value(text, "pos_load_r", 1630) == pytest.approx(1.13)
    assert corner_value(text, "pos_load_r", 1930) == pytest.approx(3.13)
    assert ".csparam vdd_now={vdd}" in text


def test_unknown_corner_scales_tt_by_vdd(tmp_path):
    for number, corner in enumerate(settle.read_corners(LIMITS)):
        write_run(tmp_path, corner["name"], 1.8 * (number + 1))
    settle.main([str(tmp_path), str(tmp_path / "settled.spice"), "--limits", LIMITS])
    line = next(line for line in (tmp_path / "settled.spice").read_text().splitlines()
                if line.startswith(".param idle_hold="))
    assert line.endswith(": 1*vdd))))}")


def test_missing_quantity_fails_and_writes_nothing(tmp_path):
    for corner in settle.read_corners(LIMITS):
        write_run(tmp_path, corner["name"], 0, skip="split_out_l" if corner["name"] == "ss_hot" else None)
    assert settle.main([str(tmp_path), str(tmp_path / "settled.spice"), "--limits", LIMITS]) == 1
    assert not (tmp_path / "settled.spice").exists()


def test_garbled_value_fails(tmp_path):
    for corner in settle.read_corners(LIMITS):
        write_run(tmp_path, corner["name"], 0, garble="idle_hold")
    with pytest.raises(settle.SettleError, match="not a number"):
        settle.read_run(str(tmp_path / "settle_tt" / "spec" / "settle" / "tt" / "run.log"))


def test_missing_run_fails(tmp_path):
    assert settle.main([str(tmp_path), str(tmp_path / "settled.spice"), "--limits", LIMITS]) == 1
