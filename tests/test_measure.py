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


# PAIRED ISOLATION

def node(time, delay):
    return 1.8 * np.sin(2 * math.pi * (time - delay) / CARRIER)


def write_boards(folder, shifts, drift=0.0, step_at=3e-6, stop=12e-6, before=0.0):
    """Three boards' switch nodes: left channel stepped, right stepped and neither. Every channel of every
    board drifts alike by `drift` over the record, and the idle channel of a stepped board moves by its
    entry of `shifts` after the step (and by `before` ahead of it)."""
    time = np.linspace(0, stop, int(stop / 50e-12) + 1)
    common = drift * time / stop
    moved = {idle: common + np.where(time > step_at, shift, before) for idle, shift in shifts.items()}
    paths = {}
    for board, left, right in (("left", common, moved["r"]), ("right", moved["l"], common),
                               ("still", common, common)):
        paths[board] = str(folder / f"{board}.txt")
        write_wrdata(paths[board], time, node(time, left), node(time, right))
    return paths


@pytest.mark.parametrize("order", ["l_first", "r_first"])
def test_paired_isolation_worst_of_both_directions(tmp_path, order):
    shifts = {"l": 0.3e-9, "r": -0.7e-9} if order == "l_first" else {"l": -0.7e-9, "r": 0.3e-9}
    figures = measure.paired_isolation_figures(write_boards(tmp_path, shifts), 0.0, 0.5e-6, 2.9e-6, 11e-6)
    assert figures["shift_ns"] == pytest.approx(0.7, abs=0.005)
    assert figures["shift_ns_idle_l"] == pytest.approx(abs(shifts["l"]) * 1e9, abs=0.005)
    assert figures["shift_ns_idle_r"] == pytest.approx(abs(shifts["r"]) * 1e9, abs=0.005)


def test_paired_isolation_cancels_the_idle_boards_own_drift(tmp_path):
    paths = write_boards(tmp_path, {"l": 0.2e-9, "r": 0.1e-9}, drift=0.5e-9)
    figures = measure.paired_isolation_figures(paths, 0.0, 0.5e-6, 2.9e-6, 11e-6)
    assert figures["shift_ns"] == pytest.approx(0.2, abs=0.005)
    assert figures["still_drift_ns_l"] == pytest.approx(0.5 * (11 - 1.7) / 12, abs=0.03)  # against the mean of the carriers before the step


def test_paired_isolation_boards_that_start_apart_fail(tmp_path):
    paths = write_boards(tmp_path, {"l": 0.2e-9, "r": 0.2e-9}, before=50e-12)
    with pytest.raises(measure.MeasureError, match="do not start alike"):
        measure.paired_isolation_figures(paths, 0.0, 0.5e-6, 2.9e-6, 11e-6)


def test_paired_isolation_short_record_fails(tmp_path):
    paths = write_boards(tmp_path, {"l": 0.2e-9, "r": 0.2e-9}, stop=10e-6)
    with pytest.raises(measure.MeasureError, match="short of"):
        measure.paired_isolation_figures(paths, 0.0, 0.5e-6, 2.9e-6, 11e-6)


def test_paired_isolation_missing_board_fails(tmp_path):
    paths = write_boards(tmp_path, {"l": 0.2e-9, "r": 0.2e-9})
    os.remove(paths["still"])
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.paired_isolation_figures(paths, 0.0, 0.5e-6, 2.9e-6, 11e-6)


def test_paired_edge_lost_fails():
    reference = np.arange(1.0, 12.0) * CARRIER
    edges = np.delete(reference, 7)
    with pytest.raises(measure.MeasureError, match="lost or added"):
        measure.paired_shift(edges, reference, 3 * CARRIER, 11 * CARRIER)


def test_paired_edge_added_fails():
    reference = np.arange(1.0, 12.0) * CARRIER
    edges = np.sort(np.append(reference, 6.5 * CARRIER))
    with pytest.raises(measure.MeasureError, match="lost or added"):
        measure.paired_shift(edges, reference, 3 * CARRIER, 11 * CARRIER)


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


# CLICK

def direct_a_weighting(time, value):
    """A-weighting by first-order sections stepped exactly over each sample, as a check of the FFT filter."""
    poles = [2 * math.pi * pole for pole in measure.A_POLES_HZ]
    step = time[1] - time[0]
    signal = np.array(value, dtype=float)
    for pole, high_pass in ((poles[0], True), (poles[0], True), (poles[1], True), (poles[2], True),
                            (poles[3], False), (poles[3], False)):
        decay = math.exp(-pole * step)
        low = np.empty_like(signal)
        state = 0.0
        for index, sample in enumerate(signal):
            state = state * decay + (1 - decay) * sample
            low[index] = state
        signal = signal - low if high_pass else low
    s = 2j * math.pi * 1000.0
    gain = abs(poles[3] ** 2 * s ** 4 / ((s + poles[0]) ** 2 * (s + poles[1]) * (s + poles[2]) * (s + poles[3]) ** 2))
    return signal / gain


@pytest.mark.parametrize("frequency, expected_mv", [(1e3, 10.0), (10e3, 7.51), (100.0, 1.10)])
def test_click_tone_known_answer(frequency, expected_mv):
    # IEC 61672-1 gives -2.5 dB at 10 kHz and -19.1 dB at 100 Hz
    time = np.linspace(0, 40e-3, 800001)
    value = 0.01 * np.sin(2 * math.pi * frequency * time)
    peak, _ = measure.click_peak(time, value, 30e-3)
    assert peak * 1e3 == pytest.approx(expected_mv, rel=0.03)


@pytest.mark.parametrize("sign", [1, -1])
def test_click_step_matches_direct_filter(sign):
    time = np.linspace(0, 200e-6, 20001)
    value = np.where(time > 20e-6, sign * 1e-3, 0.0)
    peak, moment = measure.click_peak(time, value, 0)
    reference = np.abs(direct_a_weighting(time, value))
    assert peak == pytest.approx(reference.max(), rel=0.02)
    assert peak == pytest.approx(0.97e-3, rel=0.02)
    assert moment == pytest.approx(time[np.argmax(reference)], abs=3e-6)


def test_click_rejects_the_carrier():
    time = np.linspace(0, 120e-6, 240001)
    carrier = np.where(np.mod(time, CARRIER) < CARRIER / 2, 1.0, -1.0)
    peak, _ = measure.click_peak(time, carrier, 0)
    assert peak < 0.01


def test_click_settled_start_is_quiet():
    time = np.linspace(0, 120e-6, 12001)
    peak, _ = measure.click_peak(time, np.full_like(time, 5e-3), 0)
    assert peak < 1e-6


@pytest.mark.parametrize("order", ["l_first", "r_first"])
def test_click_worse_side_in_both_orders(tmp_path, order):
    time = np.linspace(0, 150e-6, 15001)
    small = np.where(time > 20e-6, 0.4e-3, 0.0)
    large = np.where(time > 20e-6, -1.5e-3, 0.0)
    pair = (small, large) if order == "l_first" else (large, small)
    write_wrdata(tmp_path / "click.txt", time, *pair)
    figures = measure.click_figures(str(tmp_path / "click.txt"), 0)
    assert figures["click_mv"] == pytest.approx(1.5 * 0.97, rel=0.02)
    assert min(figures["click_mv_l"], figures["click_mv_r"]) == pytest.approx(0.4 * 0.97, rel=0.02)


def test_click_cut_short_fails():
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(measure.MeasureError, match="still grows"):
        measure.click_peak(time, np.where(time > 20e-6, 1e-3, 0.0), 0)


def test_click_bad_input_fails(tmp_path):
    time = np.linspace(0, 150e-6, 15001)
    value = np.where(time > 20e-6, 1e-3, 0.0)
    value[500] = np.nan
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.click_peak(time, value, 0)
    assert measure.main(["--dir", str(tmp_path), "click", "--start", "0"]) == 1
    (tmp_path / "click.txt").write_text("0 1 0\n" * 10)
    assert measure.main(["--dir", str(tmp_path), "click", "--start", "0"]) == 1


def test_click_paired_takes_the_difference(tmp_path):
    time = np.linspace(0, 150e-6, 15001)
    common = 2e-3 * np.exp(-time / 30e-6) * np.cos(2 * math.pi * 34e3 * time)
    step = np.where(time > 20e-6, -0.8e-3, 0.0)
    write_wrdata(tmp_path / "click.txt", time, common + step, common, common, common)
    figures = measure.click_figures(str(tmp_path / "click.txt"), 0, paired=True)
    assert figures["click_mv_l"] == pytest.approx(0.8 * 0.97, rel=0.02)
    assert figures["click_mv_r"] < 1e-6
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.click_figures(str(tmp_path / "click.txt"), 0)
