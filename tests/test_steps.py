import math
import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import steps  # noqa: E402

DECK = Path(__file__).resolve().parent.parent / "benches" / "model_steps.spice"
SWING_24 = 3.6 * 0.375 * 0.625 / (1.536e6 * 22e-6)  # 24.969 mA peak to peak, PVDD 1.8 V, VNEG -1.8 V

STATES = {"low": {"hold": -1.8, "left": -0.48, "right": -0.36},
          "high": {"hold": -1.8, "left": 0.36, "right": 0.48}}

PRINTED = """
low_vneg_v = -1.77411
low_l_v = -0.471549
low_l_rise_ma = -26.4512
low_r_v = -0.363567
low_step_mv = 107.982
high_vneg_v = -1.80793
high_l_v = 0.373006
high_r_v = 0.480874
drift_mv = 0.6
"""


# CODES

def test_pairs_hold_the_sums_across_each_change():
    sums = {board: [sum(pair) for pair in pairs] for board, pairs in steps.BOARDS.items()}
    assert sums == {"low": [23, 25], "high": [39, 41]}
    for pairs in steps.BOARDS.values():
        assert all(b == a + 1 for a, b in pairs)
    assert steps.codes_line("low") == "11 12 12 13"
    assert steps.codes_line("high") == "19 20 20 21"


def test_code_files_for_the_recorder(tmp_path):
    assert steps.main(["codes", str(tmp_path)]) == 0
    lines = (tmp_path / "model_steps_high.txt").read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1:] == ["19 20 20 21"] * steps.CODE_CARRIERS
    assert (tmp_path / "model_steps_low.txt").read_text().splitlines()[1] == "11 12 12 13"


def test_code_command_needs_a_folder():
    assert steps.main(["codes"]) == 2


def test_offset_is_the_model_bench_offset():
    import bench
    assert steps.OFFSET == bench.OFFSET


# START STATE

def test_ripple_is_zero_mid_phase_and_half_the_swing_at_the_edges():
    pair = (12, 12)  # high from tick 20 to 44
    assert steps.ripple_offset(pair, 0, 1.8, -1.8) == pytest.approx(0.0, abs=1e-12)
    assert steps.ripple_offset(pair, 32, 1.8, -1.8) == pytest.approx(0.0, abs=1e-12)
    assert steps.ripple_offset(pair, 44, 1.8, -1.8) == pytest.approx(SWING_24 / 2)
    assert steps.ripple_offset(pair, 20, 1.8, -1.8) == pytest.approx(-SWING_24 / 2)
    # the right channel's position at the record's start, 4 ticks into a low phase of 40
    assert steps.ripple_offset(pair, 48, 1.8, -1.8) == pytest.approx(0.4 * SWING_24)


def test_pair_that_does_not_switch_fails():
    with pytest.raises(steps.StepsError, match="does not switch"):
        steps.ripple_offset((0, 0), 0, 1.8, -1.8)


def test_deck_parameters_known_answer():
    lines = steps.deck_parameters(STATES, 1.8)
    values = dict(re.findall(r"(\w+)=(\S+)", " ".join(lines)))
    assert float(values["low_hold"]) == -1.8
    assert float(values["low_load_r"]) == -0.36
    # 25 ticks high from tick 20, 28 ticks on at the right channel's start: 3 ticks into 39 ticks low
    swing = 3.6 * (25 / 64) * (39 / 64) / (1.536e6 * 22e-6)
    current = -0.36 / 32 + swing * (0.5 - 3 / 39)
    assert float(values["low_out_r"]) == pytest.approx(-0.36 + 0.3 * current, abs=2e-6)
    assert float(values["high_out_l"]) == pytest.approx(0.363527, abs=2e-6)
    assert len(values) == 10


def test_deck_parameters_are_the_ones_the_deck_uses():
    text = DECK.read_text()
    netlist = text[:text.index(".control")]
    used = set(re.findall(r"\{(\w+)\}", netlist)) - {"vdd", "dvdd"}
    written = set(re.findall(r"(\w+)=", " ".join(steps.deck_parameters(STATES, 1.8))))
    assert used == written


def test_missing_or_bad_state_fails():
    with pytest.raises(steps.StepsError, match="board high"):
        steps.deck_parameters({"low": STATES["low"]}, 1.8)
    with pytest.raises(steps.StepsError, match="low right"):
        steps.deck_parameters({**STATES, "low": {"hold": -1.8, "left": -0.48}}, 1.8)
    with pytest.raises(steps.StepsError, match="not finite"):
        steps.deck_parameters({**STATES, "high": {**STATES["high"], "hold": math.nan}}, 1.8)


def test_hold_estimate_known_answer():
    into = (41 / 64) * 0.48 / 32 + (39 / 64) * 0.36 / 32
    assert steps.hold_estimate("low", (-0.48, -0.36), 1.8, 1.4) == pytest.approx(-1.8 + 1.4 * into)


# FIGURES

def test_read_figures_takes_its_own_names():
    figures = steps.read_figures(PRINTED)
    assert set(figures) == set(steps.FIGURES)
    assert figures["high_r_v"] == pytest.approx(0.480874)


def test_read_figures_missing_or_garbled_fails():
    with pytest.raises(steps.StepsError, match="high_r_v"):
        steps.read_figures(PRINTED.replace("high_r_v", "high_r_x"))
    with pytest.raises(steps.StepsError, match="low_l_v"):
        steps.read_figures(PRINTED.replace("-0.471549", "x0.47"))
    with pytest.raises(steps.StepsError, match="not finite"):
        steps.read_figures(PRINTED.replace("0.373006", "nan"))


def test_deck_prints_the_figures():
    text = DECK.read_text()
    assert 'echo "{$board}_{$side}_v = ' in text
    assert 'echo "{$board}_vneg_v = ' in text
    assert "foreach board low high" in text
    assert "foreach side l r" in text


def test_step_figures_known_answer():
    transistor = {"low_l_v": -0.47, "low_r_v": -0.36, "high_l_v": 0.37, "high_r_v": 0.48}
    model = {"low": {"left": -0.475, "right": -0.366}, "high": {"left": 0.3715, "right": 0.4798}}
    figures = steps.step_figures(transistor, model)
    assert figures["transistor_low_step_mv"] == pytest.approx(110.0)
    assert figures["model_low_step_mv"] == pytest.approx(109.0)
    assert figures["model_high_step_mv"] == pytest.approx(108.3)
    assert figures["step_agree_pct"] == pytest.approx(1.7 / 110 * 100)


def test_step_figures_missing_or_zero_fails():
    transistor = {"low_l_v": -0.47, "low_r_v": -0.36, "high_l_v": 0.37, "high_r_v": 0.48}
    model = {"low": {"left": -0.475, "right": -0.366}, "high": {"left": 0.3715, "right": 0.4798}}
    with pytest.raises(steps.StepsError, match="high_l_v"):
        steps.step_figures({key: value for key, value in transistor.items() if key != "high_l_v"}, model)
    with pytest.raises(steps.StepsError, match="board high"):
        steps.step_figures(transistor, {"low": model["low"]})
    with pytest.raises(steps.StepsError, match="model low right"):
        steps.step_figures(transistor, {**model, "low": {"left": -0.475}})
    with pytest.raises(steps.StepsError, match="zero"):
        steps.step_figures({**transistor, "high_r_v": 0.37}, model)


# TIMING SHARE

def test_timing_share_known_answer():
    transistor = {"low_l_v": -0.5, "low_r_v": -0.392, "high_l_v": 0.4, "high_r_v": 0.508}
    timed = {"low": {"left": -0.5, "right": -0.3919}, "high": {"left": 0.4, "right": 0.5085}}
    untimed = {"low": {"left": -0.5, "right": -0.391}, "high": {"left": 0.4, "right": 0.509}}
    figures = steps.timing_share(transistor, timed, untimed)
    assert figures["transistor_low_timing_mv"] == pytest.approx(-1.0)
    assert figures["model_low_timing_mv"] == pytest.approx(-0.9)
    assert figures["transistor_high_timing_mv"] == pytest.approx(-1.0)
    assert figures["model_high_timing_mv"] == pytest.approx(-0.5)
    assert figures["step_timing_pct"] == pytest.approx(50.0)


def test_timing_share_with_no_timing_is_an_error():
    transistor = {"low_l_v": -0.5, "low_r_v": -0.391, "high_l_v": 0.4, "high_r_v": 0.509}
    untimed = {"low": {"left": -0.5, "right": -0.391}, "high": {"left": 0.4, "right": 0.509}}
    with pytest.raises(steps.StepsError):
        steps.timing_share(transistor, untimed, untimed)
