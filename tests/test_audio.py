import math
import os
import subprocess
import sys
import time

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import audio  # noqa: E402

# Integral of the squared A-weighting from 20 Hz to 20 kHz, normalized at 1 kHz.
A_BANDWIDTH_HZ = 12467.2
RATE = 96000.0
POINTS = 96000  # 1 Hz bins
LOBE_HZ = (2 * audio.FUNDAMENTAL_BINS + 1) * RATE / POINTS


def tone_record(amplitude, frequency, noise_rms=0.0, points=POINTS, rate=RATE, seed=7, offset=0.0):
    time_s = np.arange(points) / rate
    noise = np.random.default_rng(seed).normal(scale=noise_rms, size=points) if noise_rms else 0.0
    return offset + amplitude * np.sin(2 * math.pi * frequency * time_s + 0.3) + noise


def white_rms_for(noise_a_v, rate=RATE):
    """Rms of white noise whose A-weighted in-band part outside the tone's lobe is noise_a_v."""
    return noise_a_v / math.sqrt((A_BANDWIDTH_HZ - LOBE_HZ) / (rate / 2))


def write_series(path, rate, values, header=None):
    lines = [header if header is not None else f"# sample_rate_hz {rate:g}"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.atleast_2d(values.T).T]
    path.write_text("\n".join(lines) + "\n")


def write_table(path, frequency, density):
    path.write_text("".join(f"{f:.9e} {d:.9e} {f:.9e} {2 * d:.9e}\n" for f, d in zip(frequency, density)))


def run_command(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "audio.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


# A-WEIGHTING

@pytest.mark.parametrize("frequency, weight_db", [(100, -19.1), (1000, 0.0), (3150, 1.2), (10000, -2.5),
                                                  (20000, -9.3)])
def test_a_weighting_known_points(frequency, weight_db):
    assert audio.a_weighting_db(frequency) == pytest.approx(weight_db, abs=0.1)


def test_a_weighting_is_zero_at_1_khz_on_arrays():
    weights = audio.a_weighting_db(np.array([[1000.0, 100.0], [10000.0, 0.0]]))
    assert weights.shape == (2, 2)
    assert weights[0, 0] == pytest.approx(0.0, abs=1e-9)
    assert weights[1, 1] == -math.inf


def test_a_bandwidth_of_white_noise():
    # Simpson's rule on the rational form of IEC 61672-1, apart from the model's code.
    frequency = np.linspace(20.0, 20e3, 199801)
    square = frequency ** 2
    response = (12194.217 ** 2 * square ** 2 / ((square + 20.598997 ** 2) * (square + 12194.217 ** 2)
                * np.sqrt((square + 107.65265 ** 2) * (square + 737.86223 ** 2))))
    power = (response / np.interp(1000.0, frequency, response)) ** 2
    step = frequency[1] - frequency[0]
    bandwidth = step / 3 * (power[0] + power[-1] + 4 * power[1:-1:2].sum() + 2 * power[2:-1:2].sum())
    assert bandwidth == pytest.approx(A_BANDWIDTH_HZ, rel=1e-4)


# SPECTRUM

def test_window_noise_bandwidth():
    window = audio._window(65536)
    assert len(window) * np.sum(window ** 2) / np.sum(window) ** 2 == pytest.approx(
        audio.WINDOW_NOISE_BANDWIDTH_BINS, abs=1e-4)


@pytest.mark.parametrize("points", [65536, 65535])
def test_spectrum_scaling(points):
    rate = 48000.0
    tone_bin = 1200
    sine = 0.5 * np.sin(2 * math.pi * tone_bin * np.arange(points) / points)
    frequency, power = audio.spectrum(sine, rate)
    assert frequency[1] == pytest.approx(rate / points)
    lobe = power[tone_bin - audio.FUNDAMENTAL_BINS:tone_bin + audio.FUNDAMENTAL_BINS + 1]
    assert lobe.sum() == pytest.approx(0.125, rel=1e-9)
    assert power.sum() - lobe.sum() < 1e-20

    noise = np.random.default_rng(3).normal(scale=0.1, size=points)
    _, power = audio.spectrum(noise, rate)
    assert power.sum() == pytest.approx(0.01, rel=0.03)


def test_spectrum_rejects_bad_records():
    with pytest.raises(ValueError, match="one channel"):
        audio.spectrum(np.zeros((2048, 2)), RATE)
    with pytest.raises(ValueError, match="at least 1024"):
        audio.spectrum(np.zeros(1023), RATE)
    with pytest.raises(ValueError, match="finite"):
        audio.spectrum(np.r_[np.zeros(2047), np.nan], RATE)


# TONE FIGURES

def test_dynamic_range_known_answer():
    noise_a_v = 10 ** (-95 / 20) / math.sqrt(2)
    figures = audio.tone_figures(tone_record(1e-3, 1000.0, white_rms_for(noise_a_v)), RATE, 1000.0, -60)
    assert figures["fundamental_v"] == pytest.approx(1e-3, rel=1e-3)
    assert figures["full_scale_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["noise_v"] == pytest.approx(noise_a_v, rel=0.035)
    assert figures["dr_db"] == pytest.approx(95.0, abs=0.3)
    assert figures["thdn_db"] == pytest.approx(-35.0, abs=0.3)


@pytest.mark.parametrize("level", [-90, -60, -20, 0])
def test_thdn_sweep(level):
    noise_a_v = 10 ** (-100 / 20) / math.sqrt(2)
    amplitude = 0.8 * 10 ** (level / 20)
    record = tone_record(amplitude, 1000.0, white_rms_for(noise_a_v * 0.8), seed=11)
    figures = audio.tone_figures(record, RATE, 1000.0, level)
    assert figures["thdn_db"] == pytest.approx(-100.0 - level, abs=0.3)
    assert figures["dr_db"] == pytest.approx(100.0, abs=0.3)
    assert figures["full_scale_v"] == pytest.approx(0.8, rel=2e-3)


def test_harmonic_is_weighted():
    record = tone_record(1.0, 1050.0) + tone_record(1e-3, 3150.0)
    assert audio.tone_figures(record, RATE, 1050.0, 0)["thdn_db"] == pytest.approx(-60.0 + 1.2, abs=0.1)


def test_extra_noise_adds_in_power():
    record = tone_record(1e-3, 1000.0, white_rms_for(1e-5))
    alone = audio.tone_figures(record, RATE, 1000.0, -60)
    added = audio.tone_figures(record, RATE, 1000.0, -60, extra_noise_v=alone["noise_v"])
    assert added["noise_v"] == pytest.approx(alone["noise_v"] * math.sqrt(2), rel=1e-9)
    assert added["dr_db"] == pytest.approx(alone["dr_db"] - 10 * math.log10(2), abs=1e-6)


def test_dc_is_not_noise():
    # 23 Hz bins put DC's main lobe inside the audio band.
    points = 4096
    frequency = 43 * RATE / points
    record = tone_record(1e-3, frequency, 1e-5, points=points)
    plain = audio.tone_figures(record, RATE, frequency, -60)
    shifted = audio.tone_figures(record + 0.2, RATE, frequency, -60)
    assert shifted["noise_v"] == pytest.approx(plain["noise_v"], rel=1e-6)


def test_tone_near_a_bin():
    frequency = 1000.2
    figures = audio.tone_figures(tone_record(1.0, frequency), RATE, frequency, 0)
    assert figures["fundamental_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["thdn_db"] < -89


@pytest.mark.parametrize("frequency, asked, message", [
    (1000.5, 1000.5, "bins off the nearest bin"),
    (1000.0, 2000.0, "not the largest component"),
    (1000.0, 1003.0, "no tone at 1003 Hz"),
    (0.0, 1000.0, "not the largest component"),
])
def test_missing_tone_fails(frequency, asked, message):
    record = tone_record(1e-3 if frequency else 0.0, frequency, 1e-5)
    with pytest.raises(ValueError, match=message):
        audio.tone_figures(record, RATE, asked, -60)


@pytest.mark.parametrize("arguments, message", [
    ({"frequency_hz": 25e3}, "must lie in 20 Hz to 20000 Hz"),
    ({"frequency_hz": math.nan}, "must lie in"),
    ({"level_dbfs": 1.0}, "at most 0"),
    ({"level_dbfs": math.inf}, "at most 0"),
    ({"extra_noise_v": -1e-6}, "extra noise"),
])
def test_bad_tone_arguments_fail(arguments, message):
    options = {"frequency_hz": 1000.0, "level_dbfs": -60.0}
    options.update(arguments)
    with pytest.raises(ValueError, match=message):
        audio.tone_figures(tone_record(1e-3, 1000.0, 1e-5), RATE, **options)


def test_tone_inside_dc_lobe_fails():
    with pytest.raises(ValueError, match="main lobe of DC"):
        audio.tone_figures(tone_record(1.0, 281.25, points=1024), RATE, 281.25, 0)


# SERIES FILE

def test_series_round_trip(tmp_path):
    values = np.column_stack([tone_record(0.5, 1000.0, 1e-4)[:2000], np.linspace(-1, 1, 2000)])
    write_series(tmp_path / "series.txt", 1536000, values)
    rate, read = audio.read_series(tmp_path / "series.txt")
    assert rate == 1536000.0
    assert read.shape == (2000, 2)
    assert np.allclose(read, values, rtol=1e-11, atol=0)

    write_series(tmp_path / "mono.txt", 48000, values[:, 0])
    rate, read = audio.read_series(tmp_path / "mono.txt")
    assert rate == 48000.0 and read.shape == (2000, 1)


GOOD_ROWS = ["1.0 -1.0"] * 1200


@pytest.mark.parametrize("lines, message", [
    ([], ":1: missing the header"),
    (GOOD_ROWS, ":1: missing the header"),
    (["# rate 48000"] + GOOD_ROWS, ":1: bad header"),
    (["# sample_rate_hz 48000 Hz"] + GOOD_ROWS, ":1: bad header"),
    (["# sample_rate_hz fast"] + GOOD_ROWS, ":1: the sample rate must be a positive"),
    (["# sample_rate_hz 0"] + GOOD_ROWS, ":1: the sample rate must be a positive"),
    (["# sample_rate_hz -48000"] + GOOD_ROWS, ":1: the sample rate must be a positive"),
    (["# sample_rate_hz nan"] + GOOD_ROWS, ":1: the sample rate must be a positive"),
    (["# sample_rate_hz 48000"] + GOOD_ROWS[:498] + ["1.0 x"] + GOOD_ROWS, ":500: not a number: 'x'"),
    (["# sample_rate_hz 48000"] + GOOD_ROWS[:698] + ["1.0 2.0 3.0"] + GOOD_ROWS, ":700: 3 values"),
    (["# sample_rate_hz 48000"] + GOOD_ROWS[:698] + ["1.0"] + GOOD_ROWS, ":700: 1 values"),
    (["# sample_rate_hz 48000"] + GOOD_ROWS[:8] + ["nan 1.0"] + GOOD_ROWS, ":10: sample is not finite"),
    (["# sample_rate_hz 48000"] + GOOD_ROWS[:9] + ["1.0 -inf"] + GOOD_ROWS, ":11: sample is not finite"),
    (["# sample_rate_hz 48000"] + GOOD_ROWS[:1023], "only 1023 samples"),
    (["# sample_rate_hz 48000"], "only 0 samples"),
])
def test_bad_series_fails(tmp_path, lines, message):
    path = tmp_path / "series.txt"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(ValueError, match=message) as caught:
        audio.read_series(path)
    assert str(path) in str(caught.value)


def test_missing_series_fails(tmp_path):
    with pytest.raises(ValueError, match="no such series file"):
        audio.read_series(tmp_path / "absent.txt")


def test_binary_series_fails(tmp_path):
    path = tmp_path / "series.txt"
    path.write_bytes(b"# sample_rate_hz 48000\n" + b"1.0 \xff\xfe\n" * 1200)
    with pytest.raises(ValueError, match=":2: not a number"):
        audio.read_series(path)


def test_long_series_reads_in_seconds(tmp_path):
    samples = np.random.default_rng(5).normal(size=(800000, 2))
    path = tmp_path / "long.txt"
    path.write_text("# sample_rate_hz 1536000\n" + ("%.9e %.9e\n" * len(samples)) % tuple(samples.ravel()))
    start = time.perf_counter()
    _, values = audio.read_series(path)
    elapsed = time.perf_counter() - start
    assert values.shape == (800000, 2)
    assert elapsed < 5.0


# NOISE TABLE

def decade_grid(start, stop, per_decade):
    return np.logspace(math.log10(start), math.log10(stop), round(math.log10(stop / start) * per_decade) + 1)


def test_white_noise_table(tmp_path):
    frequency = decade_grid(10, 100e3, 10)
    write_table(tmp_path / "noise.txt", frequency, np.full(len(frequency), 10e-9))
    read_frequency, density = audio.read_noise_table(tmp_path / "noise.txt")
    assert np.allclose(read_frequency, frequency, rtol=1e-8)
    assert np.all(density == pytest.approx(10e-9))
    assert audio.noise_a_rms(read_frequency, density) == pytest.approx(10e-9 * math.sqrt(A_BANDWIDTH_HZ), rel=1e-4)


def test_flicker_noise_on_a_coarse_grid():
    coarse = decade_grid(1, 1e6, 10)
    fine = decade_grid(1, 1e6, 2000)
    flicker = lambda frequency: 1e-7 / np.sqrt(frequency)  # noqa: E731
    assert audio.noise_a_rms(coarse, flicker(coarse)) == pytest.approx(audio.noise_a_rms(fine, flicker(fine)),
                                                                        rel=1e-4)


def test_zero_density_is_zero():
    assert audio.noise_a_rms(np.array([10.0, 1e5]), np.zeros(2)) == 0.0


def test_noise_outside_the_band_is_left_out():
    frequency = np.array([10.0, 19.0, 19.5, 20.0, 20e3, 20.5e3, 21e3, 30e3])
    density = np.array([1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 1.0, 1.0])
    assert audio.noise_a_rms(frequency, density) == 0.0


TABLE_ROWS = [f"{f:.6e} 1e-8" for f in decade_grid(10, 100e3, 10)]


@pytest.mark.parametrize("lines, message", [
    ([], "0 points"),
    (TABLE_ROWS[:5] + ["1e3 volts"] + TABLE_ROWS[5:], ":6: not a number"),
    (TABLE_ROWS[:5] + ["1e3"] + TABLE_ROWS[5:], ":6: 1 columns"),
    (["10 1e-8 10"] + TABLE_ROWS, ":1: 3 columns"),
    (["0 1e-8"] + TABLE_ROWS, ":1: the frequency must be positive"),
    (["-10 1e-8"] + TABLE_ROWS, ":1: the frequency must be positive"),
    (TABLE_ROWS[:3] + [TABLE_ROWS[2]] + TABLE_ROWS[3:], ":4: the frequency .* does not rise"),
    (TABLE_ROWS[:3] + [TABLE_ROWS[1]] + TABLE_ROWS[3:], ":4: the frequency .* does not rise"),
    (TABLE_ROWS[:7] + ["1e4 -1e-9"], ":8: the density must be finite and not negative"),
    (TABLE_ROWS[:7] + ["1e4 nan"], ":8: the density must be finite"),
    (TABLE_ROWS[:7] + ["1e4 inf"], ":8: the density must be finite"),
    (["30 1e-8", "1e5 1e-8"], "grid 30 Hz to 100000 Hz does not cover"),
    (["10 1e-8", "15e3 1e-8"], "grid 10 Hz to 15000 Hz does not cover"),
])
def test_bad_noise_table_fails(tmp_path, lines, message):
    path = tmp_path / "noise.txt"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(ValueError, match=message) as caught:
        audio.read_noise_table(path)
    assert str(path) in str(caught.value)


def test_binary_noise_table_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_bytes(b"10 1e-8\n" + b"\xff\xfe 1e-8\n" + b"1e5 1e-8\n")
    with pytest.raises(ValueError, match=":2: not a number"):
        audio.read_noise_table(path)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such noise table"):
        audio.read_noise_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("frequency, density, message", [
    ([30.0, 1e5], [1e-8, 1e-8], "does not cover"),
    ([10.0, 1e5], [1e-8], "matching"),
    ([1e5, 10.0], [1e-8, 1e-8], "rising"),
    ([10.0, 1e5], [1e-8, -1e-8], "not negative"),
])
def test_bad_noise_density_fails(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        audio.noise_a_rms(np.array(frequency), np.array(density))


# MODEL AGREEMENT

@pytest.mark.parametrize("model, worst", [
    ({"pos": 1.01, "neg": 0.97}, "neg"),
    ({"pos": 0.97, "neg": 1.01}, "pos"),
    ({"neg": 1.01, "pos": 0.97}, "pos"),
    ({"neg": 0.97, "pos": 1.01}, "neg"),
])
def test_agreement_takes_the_worse_sign(model, worst):
    pct, sign = audio.agreement_pct(model, {"pos": 1.0, "neg": 1.0})
    assert sign == worst
    assert pct == pytest.approx(3.0, rel=1e-9)


def test_agreement_is_relative_to_the_transistors():
    assert audio.agreement_pct({"pos": 1.0, "neg": 1.0}, {"pos": 0.5, "neg": 1.0}) == (pytest.approx(100.0), "pos")


@pytest.mark.parametrize("model, transistor, message", [
    ({"pos": 1.0, "neg": 1.0}, {"pos": 0.0, "neg": 1.0}, "transistor pos output must be a positive"),
    ({"pos": 1.0, "neg": 1.0}, {"pos": 1.0, "neg": -1.0}, "transistor neg output must be a positive"),
    ({"pos": 1.0, "neg": -1.0}, {"pos": 1.0, "neg": 1.0}, "model neg output"),
    ({"pos": 1.0}, {"pos": 1.0, "neg": 1.0}, "'neg' value"),
])
def test_bad_agreement_fails(model, transistor, message):
    with pytest.raises(ValueError, match=message):
        audio.agreement_pct(model, transistor)


# COMMAND LINE

def parse_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_tone_command(tmp_path):
    noise_a_v = 10 ** (-95 / 20) / math.sqrt(2)
    values = np.column_stack([np.zeros(POINTS), tone_record(1e-3, 1000.0, white_rms_for(noise_a_v))])
    write_series(tmp_path / "series.txt", RATE, values)
    result = run_command("tone", str(tmp_path / "series.txt"), "--frequency", "1000", "--level", "-60",
                         "--extra-noise-v", f"{noise_a_v:.9e}", "--column", "1")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"dr_db", "thdn_db", "fundamental_v", "full_scale_v", "noise_v"}
    assert figures["dr_db"] == pytest.approx(95.0 - 10 * math.log10(2), abs=0.3)
    assert figures["thdn_db"] == pytest.approx(-35.0 + 10 * math.log10(2), abs=0.3)


def test_noise_command(tmp_path):
    frequency = decade_grid(10, 100e3, 10)
    write_table(tmp_path / "noise.txt", frequency, np.full(len(frequency), 10e-9))
    result = run_command("noise", str(tmp_path / "noise.txt"))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["noise_a_v"] == pytest.approx(10e-9 * math.sqrt(A_BANDWIDTH_HZ), rel=1e-4)


@pytest.mark.parametrize("arguments, message", [
    (["tone", "absent.txt", "--frequency", "1000", "--level", "-60"], "absent.txt: no such series file"),
    (["tone", "SERIES", "--frequency", "1000", "--level", "-60", "--column", "2"], "no column 2"),
    (["tone", "SERIES", "--frequency", "1000", "--level", "loud"], "invalid float value: 'loud'"),
    (["tone", "SERIES", "--frequency", "1000", "--level", "3"], "at most 0"),
    (["tone", "SERIES", "--frequency", "1000"], "--level"),
    (["noise", "absent.txt"], "absent.txt: no such noise table"),
])
def test_command_errors(tmp_path, arguments, message):
    write_series(tmp_path / "series.txt", RATE, np.column_stack([tone_record(1e-3, 1000.0, 1e-5)] * 2))
    arguments = [str(tmp_path / "series.txt") if word == "SERIES" else word for word in arguments]
    result = run_command(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr
