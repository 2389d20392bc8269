import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def write_wrdata(path, time, *signals):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {signal[index]:.12e}" for signal in signals) + "\n")


def pwm(time, period, high):
    return np.where(np.mod(time, period) < high, 1.8, 0.0)


# TONE

def test_tone_power_known_answer(tmp_path):
    time = np.linspace(0, 200e-6, 40001)
    left = 0.9 * np.sin(2 * math.pi * 6e3 * time) + 0.05
    right = -0.6 * np.sin(2 * math.pi * 6e3 * time)
    write_wrdata(tmp_path / "tone.txt", time, left, right, pwm(time, 651e-9, 300e-9))
    figures = measure.tone_figures(str(tmp_path / "tone.txt"), 6e3, 0.9, 30e-6)
    assert figures["power_mw_l"] == pytest.approx(0.81 / 64 * 1e3, rel=1e-3)
    assert figures["power_mw_r"] == pytest.approx(0.36 / 64 * 1e3, rel=1e-3)
    assert figures["power_mw"] == figures["power_mw_r"]
    assert figures["carrier_mhz"] == pytest.approx(1 / 0.651, rel=1e-3)


def test_tone_worst_side_in_both_orders(tmp_path):
    time = np.linspace(0, 200e-6, 40001)
    strong = 0.9 * np.sin(2 * math.pi * 6e3 * time)
    weak = 0.3 * np.sin(2 * math.pi * 6e3 * time)
    clock = pwm(time, 651e-9, 300e-9)
    write_wrdata(tmp_path / "tone.txt", time, strong, weak, clock)
    first = measure.tone_figures(str(tmp_path / "tone.txt"), 6e3, 0.9, 0)["power_mw"]
    write_wrdata(tmp_path / "tone.txt", time, weak, strong, clock)
    second = measure.tone_figures(str(tmp_path / "tone.txt"), 6e3, 0.9, 0)["power_mw"]
    assert first == pytest.approx(second)
    assert first == pytest.approx(0.09 / 64 * 1e3, rel=1e-3)


def test_tone_rejects_other_frequency():
    time = np.linspace(0, 200e-6, 40001)
    value = 0.9 * np.sin(2 * math.pi * 12e3 * time)
    assert measure.tone_amplitude(time, value, 6e3) < 1e-3


def test_carrier_of_double_rate_is_seen():
    time = np.linspace(0, 20e-6, 200001)
    assert measure.carrier_frequency(time, pwm(time, 325.5e-9, 100e-9), 0.9, 0) == pytest.approx(
        2 / 0.651e-6, rel=1e-3)


# ISOLATION

CARRIER = 1 / 1.536e6


def write_idle(path, shift, step_at=3e-6, drift=0.0):
    """An idle edge train one carrier apart whose edges move by `shift` after the step."""
    time = np.linspace(0, 12e-6, 240001)
    delay = np.where(time > step_at, shift, drift * time / CARRIER)
    write_wrdata(path, time, 1.8 * np.sin(2 * math.pi * (time - delay) / CARRIER))


@pytest.mark.parametrize("order", ["l_first", "r_first"])
def test_isolation_worst_of_both_directions(tmp_path, order):
    shifts = {"l": 0.3e-9, "r": 0.8e-9} if order == "l_first" else {"l": 0.8e-9, "r": 0.3e-9}
    for idle in ("l", "r"):
        write_idle(tmp_path / f"iso_idle_{idle}.txt", shifts[idle])
    figures = measure.isolation_figures(str(tmp_path), 0.0, 0.5e-6, 2.9e-6, 11e-6)
    assert figures["shift_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["shift_ns_idle_l"] == pytest.approx(shifts["l"] * 1e9, abs=0.01)


def test_isolation_sign_of_shift_does_not_matter(tmp_path):
    for idle in ("l", "r"):
        write_idle(tmp_path / f"iso_idle_{idle}.txt", -0.4e-9)
    figures = measure.isolation_figures(str(tmp_path), 0.0, 0.5e-6, 2.9e-6, 11e-6)
    assert figures["shift_ns"] == pytest.approx(0.4, abs=0.01)


def test_isolation_unsettled_reference_fails(tmp_path):
    for idle in ("l", "r"):
        write_idle(tmp_path / f"iso_idle_{idle}.txt", 0.1e-9, drift=50e-12)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.isolation_figures(str(tmp_path), 0.0, 0.5e-6, 2.9e-6, 11e-6)


def test_isolation_short_record_fails(tmp_path):
    for idle in ("l", "r"):
        write_idle(tmp_path / f"iso_idle_{idle}.txt", 0.1e-9)
    with pytest.raises(measure.MeasureError, match="short of"):
        measure.isolation_figures(str(tmp_path), 0.0, 0.5e-6, 2.9e-6, 17e-6)


def test_isolation_added_edge_fails():
    reference = np.array([1.0, 2.0]) * CARRIER
    edges = np.array([3.0, 3.5, 4.0]) * CARRIER
    with pytest.raises(measure.MeasureError, match="lost or added"):
        measure.periodic_shift(reference, edges)


def test_lost_edge_fails():
    reference = np.array([1.0, 2.0]) * CARRIER
    with pytest.raises(measure.MeasureError):
        measure.periodic_shift(reference, np.array([3.0, 5.0]) * CARRIER)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    assert measure.main(["--dir", str(tmp_path), "tone", "--frequency", "6e3"]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "tone.txt").write_text("0 1 0 2 0 x\n" * 10)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "tone.txt"), 3)


def test_short_record_fails(tmp_path):
    time = np.linspace(0, 50e-6, 1001)
    write_wrdata(tmp_path / "tone.txt", time, time, time, time)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, time, 6e3, periods=1)
