import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import audio  # noqa: E402

RATE = 1.536e6
POINTS = 100003  # 65.1 periods of 1 kHz


def sine(amplitude, frequency, phase=0.4, points=POINTS, rate=RATE):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(points) / rate + phase)


# KNOWN ANSWERS

@pytest.mark.parametrize("phase", [0.0, 1.1, -2.5])
def test_amplitude_over_part_periods(phase):
    record = 0.37 + sine(0.25, 1000.0, phase)
    assert audio.sine_amplitude(record, RATE, 1000.0) == pytest.approx(0.25, rel=1e-9)


def test_small_component_beside_a_large_one():
    # The -40 dB component of a crosstalk run beside its own DC and a second harmonic 20 dB above it. Over
    # part periods the harmonic leaks in by at most 0.1 / (pi 1 kHz T), 0.49 mV here, and over whole
    # periods not at all.
    record = 0.5 + sine(1e-2, 1000.0) + sine(0.1, 2000.0, 1.3)
    leak_v = 0.1 / (math.pi * 1000.0 * POINTS / RATE)
    assert audio.sine_amplitude(record, RATE, 1000.0) == pytest.approx(1e-2, abs=leak_v)
    whole = 0.5 + sine(1e-2, 1000.0, points=153600) + sine(0.1, 2000.0, 1.3, points=153600)
    assert audio.sine_amplitude(whole, RATE, 1000.0) == pytest.approx(1e-2, rel=1e-9)


def test_amplitude_in_noise():
    # The fit's spread is sigma sqrt(2 / N), 0.45 uV here.
    noise = np.random.default_rng(5).normal(scale=1e-4, size=POINTS)
    assert audio.sine_amplitude(sine(1e-4, 217.0) + noise, RATE, 217.0) == pytest.approx(1e-4, abs=3e-6)


def test_wrong_frequency_is_not_found():
    # A 1 kHz tone read at 1.1 kHz over 65 periods must give next to nothing, so a fit that ignores the
    # frequency it is given, or takes the largest component, fails here.
    record = sine(0.25, 1000.0)
    assert audio.sine_amplitude(record, RATE, 1100.0) < 0.25 / (math.pi * 100.0 * POINTS / RATE)
    assert audio.sine_amplitude(record, RATE, 1100.0) < 0.1 * 0.25
    assert audio.sine_amplitude(record + sine(0.05, 1100.0), RATE, 1100.0) == pytest.approx(0.05, rel=0.3)


# BAD INPUT

def test_rejects_bad_records():
    with pytest.raises(ValueError, match="one channel"):
        audio.sine_amplitude(np.zeros((4096, 2)), RATE, 1000.0)
    with pytest.raises(ValueError, match="at least 1024"):
        audio.sine_amplitude(np.zeros(1000), RATE, 1000.0)
    with pytest.raises(ValueError, match="finite"):
        audio.sine_amplitude(np.r_[np.zeros(4095), np.inf], RATE, 1000.0)


@pytest.mark.parametrize("frequency", [0.0, -1000.0, RATE / 2, math.nan])
def test_rejects_bad_frequencies(frequency):
    with pytest.raises(ValueError, match="half the sample rate"):
        audio.sine_amplitude(sine(0.1, 1000.0), RATE, frequency)


def test_rejects_a_record_shorter_than_two_periods():
    with pytest.raises(ValueError, match="0.65 periods"):
        audio.sine_amplitude(sine(0.1, 10.0), RATE, 10.0)
