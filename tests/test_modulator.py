import functools
import math
import os
import shlex
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import modulator  # noqa: E402

SETTLE = 4096
TONE_FILE = os.path.join(ROOT, "tests", "cases", "tone_12k_codes.txt")
TONE_HZ = 12000

# OUT-OF-BAND SPECTRUM
# Set here from the definition and not read from the model, so that a change
# to the model's band, segment count or scale shows up as a failure.
POINTS = 65536
SEGMENTS = 16
CODE_HZ = 3.072e6
BIN_HZ = CODE_HZ / POINTS
FIRST_BIN = 513  # 24 kHz is bin 512 exactly
LAST_BIN = POINTS // 2 - 1
BAND_BINS = LAST_BIN - FIRST_BIN + 1
FULL_SCALE = 13.5
# Uniform rounding noise (variance 1/12) a bin under a Hann window (ENBW 1.5 bins)
WHITE_DB = 10 * math.log10(4 * (1 / 12) * 1.5 / (FULL_SCALE ** 2 * POINTS))
FALSE_FAIL = 1e-4  # chance that a bound rejects a correct spectrum
SPUR_CODES = 0.3  # -33.1 dB


@functools.lru_cache(maxsize=None)
def bin_tone(tone_bin, level_db, segments=1):
    frequency = tone_bin * modulator.CODE_RATE / modulator.SPECTRUM_POINTS
    codes, clipped = modulator.modulate(
        modulator.tone(frequency, level_db, segments * modulator.SPECTRUM_POINTS + SETTLE))
    codes.flags.writeable = False
    return frequency, codes, clipped


def white_noise(seed=5):
    return np.random.default_rng(seed).random(SEGMENTS * POINTS) - 0.5


def averaged_bin_tail(ratio):
    """Chance that one bin of the averaged white-noise spectrum exceeds ratio times its mean."""
    # The mean of SEGMENTS independent exponential powers is gamma distributed.
    x = SEGMENTS * ratio
    term = total = math.exp(-x)
    for index in range(1, SEGMENTS):
        term *= x / index
        total += term
    return total


def solve_ratio(holds):
    """Smallest ratio from 1 to 10 at which holds(ratio) becomes true."""
    low, high = 1.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def highest_bin_bounds_db():
    """Range in dB, about the mean, that holds the highest averaged white-noise bin of the band."""
    # The union bound over every bin gives the top. Hann bins three or more
    # apart are uncorrelated, hence independent for Gaussian bins, so the
    # highest of every third bin alone gives the bottom.
    top = solve_ratio(lambda ratio: BAND_BINS * averaged_bin_tail(ratio) < FALSE_FAIL)
    bottom = solve_ratio(lambda ratio: (1 - averaged_bin_tail(ratio)) ** (BAND_BINS // 3) > FALSE_FAIL)
    return 10 * math.log10(bottom), 10 * math.log10(top)


def hann_scallop_db(offset):
    """Level of a sine read offset bins away from its frequency under a Hann window."""
    if offset == 0:
        return 0.0
    return 20 * math.log10(math.sin(math.pi * offset) / (math.pi * offset) / (1 - offset ** 2))


def read_code_file(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = [line for line in lines if line.startswith("#")]
    rows = np.array([[int(word) for word in line.split()] for line in lines if not line.startswith("#")])
    return header, rows


def run_command(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "modulator.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


# KNOWN ANSWERS

@pytest.mark.parametrize("level, mean", [(0.5, 22.75), (-0.5, 9.25), (0.0, 16.0)])
def test_dc_mean_code(level, mean):
    codes, clipped = modulator.modulate(np.full(8192, level))
    assert clipped == 0
    assert codes[SETTLE:].mean() == pytest.approx(mean, abs=0.01)


@pytest.mark.parametrize("level_db", [0.0, -1.5, -20.0])
def test_fundamental_is_13_5_codes_at_full_scale(level_db):
    frequency, codes, _ = bin_tone(21, level_db)
    expected = 13.5 * 10 ** (level_db / 20)
    assert modulator.fundamental_codes(codes, frequency) == pytest.approx(expected, rel=2e-3)


def test_positive_input_raises_codes():
    codes, _ = modulator.modulate(modulator.tone(1000.0, -1.5, 3072))
    quarter = 3072 // 4
    assert codes[quarter - 50:quarter + 50].mean() > 25
    assert codes[3 * quarter - 50:3 * quarter + 50].mean() < 7


def test_noise_transfer_function():
    numerator, denominator = modulator.ntf_coefficients()
    omega = np.linspace(0, math.pi, 4097)
    point = np.exp(-1j * omega)
    response = np.abs(np.polyval(numerator[::-1], point) / np.polyval(denominator[::-1], point))
    assert response.max() == pytest.approx(modulator.NTF_H_INF, rel=1e-3)
    assert np.all(np.abs(np.roots(denominator)) < 1)
    band_edge = math.pi / modulator.OVERSAMPLING
    assert response[omega <= band_edge].max() < 10 ** (-50 / 20)


# OUT-OF-BAND FIGURE

def test_white_noise_reads_its_level():
    figures = modulator.out_of_band_peak(white_noise())
    assert WHITE_DB == pytest.approx(-73.8, abs=0.05)
    # The band mean of 16 x 32255 bins scatters by 0.01 dB rms.
    assert figures.mean_db == pytest.approx(WHITE_DB, abs=0.05)
    bottom, top = highest_bin_bounds_db()
    assert WHITE_DB + bottom < figures.peak_db < WHITE_DB + top


@pytest.mark.parametrize("spur_bin", [FIRST_BIN, 8000.5, 24000.25, LAST_BIN])
def test_planted_spur_is_found(spur_bin):
    frequency = spur_bin * BIN_HZ
    spur = SPUR_CODES * np.sin(2 * math.pi * frequency / CODE_HZ * np.arange(SEGMENTS * POINTS) + 0.3)
    figures = modulator.out_of_band_peak(white_noise() + spur)
    expected = 20 * math.log10(SPUR_CODES / FULL_SCALE) + hann_scallop_db(spur_bin - round(spur_bin))
    # The noise, 40 dB below the spur, moves it by 0.02 dB rms after averaging.
    assert figures.peak_db == pytest.approx(expected, abs=0.1)
    assert abs(figures.peak_hz - frequency) <= BIN_HZ / 2 + 1e-6


def test_spur_below_the_band_edge_is_not_counted():
    # Bin 511 leaks into bin 512 only, and 512 (24 kHz) is not out of band.
    frequency = (FIRST_BIN - 2) * BIN_HZ
    spur = SPUR_CODES * np.sin(2 * math.pi * frequency / CODE_HZ * np.arange(SEGMENTS * POINTS))
    figures = modulator.out_of_band_peak(white_noise() + spur)
    bottom, top = highest_bin_bounds_db()
    assert WHITE_DB + bottom < figures.peak_db < WHITE_DB + top


def test_single_periodogram_is_kept_beside():
    figures = modulator.out_of_band_peak(white_noise())
    power = np.abs(np.fft.rfft(white_noise()[-POINTS:] * np.hanning(POINTS + 1)[:-1])) ** 2
    single = 10 * np.log10(power[FIRST_BIN:LAST_BIN + 1].max() / (POINTS / 4 * FULL_SCALE) ** 2)
    assert figures.single_peak_db == pytest.approx(single, abs=0.01)


@pytest.mark.parametrize("codes, message", [
    (None, "one-dimensional"),
    ([], "at least 1048576 codes, got 0"),
    (np.zeros(SEGMENTS * POINTS - 1), "at least 1048576 codes, got 1048575"),
    (np.zeros((SEGMENTS, POINTS)), r"one-dimensional sequence, got shape \(16, 65536\)"),
    (np.where(np.arange(SEGMENTS * POINTS) == 1000, np.nan, 16.0), "finite"),
])
def test_garbled_codes_fail_clearly(codes, message):
    with pytest.raises(ValueError, match=message):
        modulator.out_of_band_peak(codes)


# SPECTRUM AT FULL SCALE

@pytest.mark.parametrize("tone_bin", [21, 129])
def test_out_of_band_noise_below_60_db(tone_bin):
    frequency, codes, clipped = bin_tone(tone_bin, 0.0, SEGMENTS)
    figures = modulator.out_of_band_peak(codes)
    assert clipped == 0
    assert figures.peak_db < -60

    # No spur: the peak stands no further above its 64 neighbours than the
    # highest white-noise bin would, with 1 dB for the neighbours' own spread.
    power = 10 ** (modulator.averaged_spectrum_db(codes) / 10)
    peak = round(figures.peak_hz / BIN_HZ)
    neighbours = np.concatenate([power[peak - 33:peak - 1], power[peak + 2:peak + 34]]).mean()
    assert 10 * math.log10(power[peak] / neighbours) < highest_bin_bounds_db()[1] + 1
    assert modulator.in_band_sqnr(codes, frequency) > 110


def test_figures_command_prints_both_readings():
    frequency, codes, clipped = bin_tone(21, 0.0, SEGMENTS)
    figures = modulator.out_of_band_peak(codes)
    result = run_command("figures", "--bin", "21")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    assert printed["spectrum"] == ("16 Hann-windowed segments of 65536 codes, not overlapping, "
                                   "power spectra averaged, 46.875 Hz bins")
    assert printed["oob_band_hz"] == "24046.875 to 1535953.125"
    assert float(printed["oob_averaged_peak_db"]) == pytest.approx(figures.peak_db, abs=0.005)
    assert float(printed["oob_averaged_peak_hz"]) == pytest.approx(figures.peak_hz, abs=0.001)
    assert float(printed["oob_averaged_mean_db"]) == pytest.approx(figures.mean_db, abs=0.005)
    assert float(printed["oob_single_periodogram_peak_db"]) == pytest.approx(figures.single_peak_db, abs=0.005)
    assert float(printed["sqnr_db"]) == pytest.approx(modulator.in_band_sqnr(codes, frequency), abs=0.005)
    assert int(printed["clipped_codes"]) == clipped
    assert float(printed["tone_hz"]) == frequency


# RANGE AND STABILITY

def test_stable_at_minus_1_5_dbfs():
    codes, clipped = modulator.modulate(modulator.tone(6000.0, -1.5, 200000))
    assert clipped == 0
    assert codes.min() >= 1 and codes.max() <= 31


def test_codes_in_range_through_overload():
    overload = 1.4 * np.sign(np.sin(2 * math.pi * 500 / modulator.CODE_RATE * np.arange(20000)))
    recovery = modulator.tone(1000.0, -1.5, 20000)
    codes, clipped = modulator.modulate(np.concatenate([overload, recovery]))
    assert clipped > 0
    assert codes.dtype.kind == "i"
    assert codes.min() >= 0 and codes.max() <= 32
    after, clipped_after = modulator.modulate(recovery)
    assert np.abs(codes[20000 + 1000:] - after[1000:]).max() <= 3
    assert codes[20000 + 1000:].min() > 0 and codes[20000 + 1000:].max() < 32


def test_rejects_non_finite_input():
    with pytest.raises(ValueError, match="finite"):
        modulator.modulate(np.array([0.0, float("nan")]))


# CODE FILE

def test_tone_file_matches_its_command(tmp_path):
    header, rows = read_code_file(TONE_FILE)
    assert header[0].startswith("# generated by: python3 model/modulator.py tone ")
    words = shlex.split(header[0].split(": ", 1)[1])[2:]
    words[words.index("--output") + 1] = str(tmp_path / "again.txt")
    result = run_command(*words)
    assert result.returncode == 0, result.stderr
    _, again = read_code_file(tmp_path / "again.txt")
    assert np.array_equal(rows, again)


def test_tone_file_covers_the_tone_bench():
    _, rows = read_code_file(TONE_FILE)
    assert rows.shape[1] == 4 and rows.min() >= 0 and rows.max() <= 32
    # The record starts 1320 ns into the logic and the bench runs 130 carriers from there.
    assert len(rows) * 64 / 98.304e6 > 1.32e-6 + 130 / 1.536e6
    left = rows[:, :2].ravel() - 16.0
    right = rows[:, 2:].ravel() - 16.0
    assert np.corrcoef(left, right)[0, 1] < -0.95
    period = round(modulator.CODE_RATE / TONE_HZ)
    phase = 2 * math.pi * TONE_HZ / modulator.CODE_RATE * np.arange(period)
    amplitude = 2 * np.mean(left[:period] * np.sin(phase))
    assert amplitude == pytest.approx(13.5 * 10 ** (-1.5 / 20), rel=0.02)


# COMMAND LINE ERRORS

@pytest.mark.parametrize("arguments, message", [
    (["--level", "loud"], "invalid float value: 'loud'"),
    (["--level", "3"], "--level must be a finite number of dBFS at most 0"),
    (["--level", "nan"], "--level must be a finite number of dBFS at most 0"),
    (["--samples", "721"], "--samples must be a positive even count"),
    (["--frequency", "30000"], "--frequency must be between 0 and 24000 Hz"),
])
def test_bad_arguments_fail_clearly(tmp_path, arguments, message):
    options = {"--frequency": "6000", "--level": "-1.5", "--samples": "720",
               "--output": str(tmp_path / "codes.txt")}
    options.update(dict(zip(arguments[::2], arguments[1::2])))
    result = run_command("tone", *[word for pair in options.items() for word in pair])
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "codes.txt").exists()


def test_bad_output_path_fails_clearly(tmp_path):
    result = run_command("tone", "--frequency", "6000", "--level", "-1.5", "--samples", "720",
                         "--output", str(tmp_path / "missing" / "codes.txt"))
    assert result.returncode != 0
    assert "cannot write the code file" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["--bin", "0"], "--bin must put the tone inside the audio band, got 0"),
    (["--bin", "427"], "--bin must put the tone inside the audio band, got 427"),
    (["--bin", "21.5"], "invalid int value: '21.5'"),
    (["--level", "3"], "--level must be a finite number of dBFS at most 0"),
    (["--level", "nan"], "--level must be a finite number of dBFS at most 0"),
])
def test_bad_figures_arguments_fail_clearly(arguments, message):
    result = run_command("figures", *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr.splitlines()[-1]


def test_missing_argument_fails_clearly(tmp_path):
    result = run_command("tone", "--frequency", "6000", "--samples", "720", "--output", str(tmp_path / "codes.txt"))
    assert result.returncode != 0
    assert "--level" in result.stderr
