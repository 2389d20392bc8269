import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import records  # noqa: E402

# A floor of 115 dB and jitter noise that alone gives 90 dB at 31.6 ps, so 90 dB falls at 31.65 ps.
FLOOR_POWER = 10 ** (-115 / 10)
JITTER_POWER_PER_PS2 = 10 ** (-90 / 10) / 1000.0


def range_db(jitter_ps):
    return -10 * math.log10(FLOOR_POWER + JITTER_POWER_PER_PS2 * jitter_ps ** 2)


EXPECTED_PS = math.sqrt((10 ** (-90 / 10) - FLOOR_POWER) / JITTER_POWER_PER_PS2)


# JITTER THAT THE LIMIT ALLOWS

def test_jitter_allowed_known_answer():
    points = [(jitter, range_db(jitter)) for jitter in (0.0, 10.0, 30.0, 100.0)]
    assert records.jitter_allowed(points, 90.0) == pytest.approx(EXPECTED_PS, rel=1e-9)
    assert records.jitter_allowed(list(reversed(points)), 90.0) == pytest.approx(EXPECTED_PS, rel=1e-9)


def test_jitter_allowed_is_not_linear_in_decibels():
    # A straight line in dB between 30 and 100 ps would put 90 dB near 33.0 ps.
    points = [(30.0, range_db(30.0)), (100.0, range_db(100.0))]
    assert records.jitter_allowed(points, 90.0) == pytest.approx(EXPECTED_PS, rel=1e-9)
    assert records.jitter_allowed(points, 90.0) < 32.5


def test_jitter_allowed_not_bracketed():
    points = [(jitter, range_db(jitter)) for jitter in (0.0, 10.0, 30.0)]
    assert records.jitter_allowed(points, 80.0) is None
    assert records.jitter_allowed(points, 120.0) is None
    assert records.jitter_allowed([], 90.0) is None


def test_jitter_allowed_at_a_run():
    assert records.jitter_allowed([(0.0, 110.0), (30.0, 90.0), (100.0, 80.0)], 90.0) == pytest.approx(30.0)


# RAIL'S SHARE

def test_power_difference_known_answer():
    assert records.power_difference_db(-40.0, -50.0) == pytest.approx(10 * math.log10(1e-4 - 1e-5), abs=1e-9)
    assert records.power_difference_db(-34.0, -63.4) == pytest.approx(-34.0, abs=0.01)


@pytest.mark.parametrize("total, floor", [(-50.0, -40.0), (-45.0, -45.0)])
def test_power_difference_none_when_the_floor_is_as_high(total, floor):
    assert records.power_difference_db(total, floor) is None


# CODE FILES

def test_make_codes_with_an_idle_channel(tmp_path):
    path = tmp_path / "codes.txt"
    clipped, cpu = records.make_codes(path, 0.0, 2000.0, 4096, "right")
    assert clipped == 0 and cpu >= 0
    values = np.loadtxt(path, dtype=int)
    assert values.shape == (2048, 4)
    assert np.all(values[:, 2:] == 16)
    assert values[:, :2].min() < 6 and values[:, :2].max() > 26
