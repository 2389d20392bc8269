import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import audio  # noqa: E402
import bench  # noqa: E402

SETTINGS = {"vdd": 1.8, "rise_delay_ns": 3.7, "rise_dead_ns": 1.4, "fall_delay_ns": 3.4, "fall_dead_ns": 1.5,
            "ron_p": 0.7, "ron_n": 0.68, "diode_v": 0.87, "switch_pf": 200.0, "pump_rout": 1.39, "jitter_ps": 0.0,
            "seed": 1}
RATE = 1.536e6

# The testbench's own rails and timing (tests/model/channel_edges_tb.sv)
V_PVDD, V_VNEG = 1.8, -1.8
RON_P, RON_N = 0.7, 0.68
RISE_DEAD, FALL_DEAD = 1.4e-9, 1.5e-9
DIODE_V = 0.87


# SWITCH NODE

@pytest.fixture(scope="module")
def edges_bench(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on the path")
    folder = tmp_path_factory.mktemp("channel_edges")
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wall", "-Wno-DECLFILENAME", "-Wno-PROCASSINIT",
               "-Wno-UNUSEDSIGNAL", "-Wno-BLKSEQ", "--top-module", "channel_edges_tb", "--Mdir", str(folder / "obj"),
               "-o", "channel_edges", str(bench.ROOT / "model" / "hd_channel_model.sv"),
               str(bench.ROOT / "tests" / "model" / "channel_edges_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"the channel testbench does not build: {(result.stdout + result.stderr)[-2000:]}")
    return folder / "obj" / "channel_edges"


def edges(image, high_ticks, switch_pf):
    result = subprocess.run([str(image), f"+high_ticks={high_ticks}", f"+switch_pf={switch_pf}",
                             f"+diode_v={DIODE_V}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = bench.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert set(figures) == {"rise_current", "fall_current", "turn_on_high", "turn_on_low"}, result.stdout
    return figures


def slewed(start_v, current, dead_s, switch_pf):
    """The node after a dead time, from start_v, with the current leaving it, between the body diodes."""
    return min(max(start_v - current * dead_s / (switch_pf * 1e-12), V_VNEG - DIODE_V), V_PVDD + DIODE_V)


def assert_node(figures, switch_pf):
    # The current moves by up to 1 mA between the testbench's reading and the dead time.
    rise, fall = figures["rise_current"], figures["fall_current"]
    expected_high = slewed(V_VNEG - rise * RON_N, rise, RISE_DEAD, switch_pf)
    expected_low = slewed(V_PVDD - fall * RON_P, fall, FALL_DEAD, switch_pf)
    slack_high = 1e-3 * RISE_DEAD / (switch_pf * 1e-12) + 2e-3
    slack_low = 1e-3 * FALL_DEAD / (switch_pf * 1e-12) + 2e-3
    assert figures["turn_on_high"] == pytest.approx(expected_high, abs=slack_high)
    assert figures["turn_on_low"] == pytest.approx(expected_low, abs=slack_low)


@pytest.mark.parametrize("switch_pf", [200.0, 20.0])
def test_mid_code_edges_are_soft(edges_bench, switch_pf):
    # At 32 ticks the ripple current (about 13 mA) enters the node before the PMOS turns on and leaves it
    # before the NMOS turns on, so both edges swing toward the incoming rail.
    figures = edges(edges_bench, 32, switch_pf)
    assert -16e-3 < figures["rise_current"] < -10e-3
    assert 10e-3 < figures["fall_current"] < 16e-3
    assert figures["turn_on_high"] > V_VNEG + 0.05
    assert figures["turn_on_low"] < V_PVDD - 0.05
    assert_node(figures, switch_pf)


def test_full_code_pmos_edge_is_hard(edges_bench):
    # At 59 ticks the current always leaves the node, so it falls below VNEG before the PMOS turns on.
    figures = edges(edges_bench, 59, 200.0)
    assert 35e-3 < figures["rise_current"] < 50e-3
    assert figures["turn_on_high"] < V_VNEG - 0.2
    assert figures["turn_on_low"] < V_PVDD - 0.3
    assert_node(figures, 200.0)


def test_full_code_node_reaches_the_body_diode(edges_bench):
    # With 20 pF the PMOS edge's dead time ends on the NMOS body diode, while the NMOS edge has not yet
    # swung the 4.5 V to it.
    figures = edges(edges_bench, 59, 20.0)
    assert figures["turn_on_high"] == pytest.approx(V_VNEG - DIODE_V, abs=1e-9)
    assert figures["turn_on_low"] > V_VNEG - DIODE_V + 0.5
    assert_node(figures, 20.0)


# JITTER

def idle_codes(tmp_path, pair=(16, 16)):
    codes = tmp_path / f"codes_{pair[0]}_{pair[1]}.txt"
    codes.write_text(f"{pair[0]} {pair[1]} {pair[0]} {pair[1]}\n")
    return codes


def band_power(values, low_hz, high_hz):
    frequency, power = audio.spectrum(values - values.mean(), RATE)
    return float(power[(frequency >= low_hz) & (frequency <= high_hz)].sum())


def test_jitter_noise_known_answer(tmp_path):
    # Each edge of either sign moves 3.58 V of switch node by its own draw, two edges a carrier, so the
    # output noise is white at 2 (2 1.536 MHz) (3.58 V sigma)^2 a hertz, one-sided, below the filter's corner.
    jitter_s = 100e-12
    expected = 2 * (2 * RATE) * (3.58 * jitter_s) ** 2 * (5e3 - 20.0)
    codes = idle_codes(tmp_path)
    _, values, _ = bench.run_model(tmp_path, "jitter", {**SETTINGS, "jitter_ps": 100.0}, codes,
                                   bench.SETTLE_CARRIERS, 153600, repeat=True)
    left, right = values[:, 0], values[:, 1]
    assert band_power(left, 20.0, 5e3) == pytest.approx(expected, rel=0.2)
    assert band_power(right, 20.0, 5e3) == pytest.approx(expected, rel=0.2)

    # Independent streams: the difference of the channels holds the noise of both.
    both = band_power(left, 20.0, 5e3) + band_power(right, 20.0, 5e3)
    assert band_power(left - right, 20.0, 5e3) == pytest.approx(both, rel=0.2)

    _, quiet, _ = bench.run_model(tmp_path, "quiet", SETTINGS, codes, bench.SETTLE_CARRIERS, 30720, repeat=True)
    assert band_power(quiet[:, 0], 20.0, 5e3) < 1e-6 * expected


def test_jitter_follows_its_seed(tmp_path):
    codes = idle_codes(tmp_path)
    runs = {name: bench.run_model(tmp_path, name, {**SETTINGS, "jitter_ps": 30.0, "seed": seed}, codes, 100, 2048,
                                  repeat=True)[1]
            for name, seed in (("first", 1), ("again", 1), ("other", 2))}
    assert np.array_equal(runs["first"], runs["again"])
    assert not np.allclose(runs["first"], runs["other"], rtol=0, atol=1e-7)


# PVDD RIPPLE

def test_ripple_reaches_an_output_off_mid_code(tmp_path):
    # At 40 ticks the output is 0.625 PVDD + 0.375 VNEG, and VNEG follows -PVDD, so the output is about a
    # quarter of PVDD less its drops, and the ripple reaches it in the same ratio as PVDD does.
    ripple = {**SETTINGS, "ripple_mv": 100.0, "ripple_hz": 1000.0}
    _, values, _ = bench.run_model(tmp_path, "ripple", ripple, idle_codes(tmp_path, (20, 20)),
                                   bench.SETTLE_CARRIERS, 30720, repeat=True)
    gain = values[:, 0].mean() / SETTINGS["vdd"]
    assert 0.23 < gain < 0.25
    assert audio.sine_amplitude(values[:, 0], RATE, 1000.0) == pytest.approx(0.05 * gain, rel=0.02)
    assert "PVDD ripple 100 mVpp at 1000 Hz" in (tmp_path / "ripple.log").read_text()

    # At mid code the two rails cancel but for the pump's lag.
    _, values, _ = bench.run_model(tmp_path, "ripple_mid", ripple, idle_codes(tmp_path),
                                   bench.SETTLE_CARRIERS, 30720, repeat=True)
    assert audio.sine_amplitude(values[:, 0], RATE, 1000.0) < 0.02 * 0.05


def test_no_ripple_by_default(tmp_path):
    _, values, _ = bench.run_model(tmp_path, "steady", SETTINGS, idle_codes(tmp_path, (20, 20)),
                                   bench.SETTLE_CARRIERS, 30720, repeat=True)
    assert audio.sine_amplitude(values[:, 0], RATE, 1000.0) < 1e-7
    assert "ripple" not in (tmp_path / "steady.log").read_text()
