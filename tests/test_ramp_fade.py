import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ramp_fade  # noqa: E402

RECORDED = """* recorded
Vpl0 pl0 0 pwl(
+ 0.0000n 0
+ )
Vol0 ol0 0 pwl(
+ 0.0000n {dvdd}
+ 1000.0000n {dvdd}
+ 1000.2000n 0
+ )
Vpr0 pr0 0 pwl(
+ 0.0000n 0
+ )
Vor0 or0 0 pwl(
+ 0.0000n {dvdd}
+ 1162.7604n {dvdd}
+ 1162.9604n 0
+ )
Vck0 ck0 0 pwl(
+ 0.0000n 0
+ 5000.0000n 0
+ )
Ven_in en_in 0 pwl(
+ 0.0000n 0
+ 500.1000n 0
+ 500.3000n {dvdd}
+ )
"""


# DENSITY

def test_density_rises_to_every_carrier():
    chosen = ramp_fade.pattern(64, 200)
    assert not chosen[0]
    assert all(chosen[64:])
    first_half, second_half = sum(chosen[:32]), sum(chosen[32:64])
    assert first_half < second_half
    assert sum(chosen[:64]) == sum(range(1, 65)) // 64


def test_density_follows_the_ramp():
    chosen = ramp_fade.pattern(1024, 1024)
    for start in range(0, 1024, 128):
        expected = sum((carrier + 1) / 1024 for carrier in range(start, start + 128))
        assert abs(sum(chosen[start:start + 128]) - expected) <= 1


# WAVES

def test_switching_carriers_are_mid_code():
    pwm, off = ramp_fade.waves(1000.0, [False, True, True, False])
    tick = ramp_fade.TICK_NS
    boundary = 1000.0 + ramp_fade.CARRIER_NS
    assert off[1:3] == [(boundary, "{dvdd}"), (boundary + ramp_fade.EDGE_NS, "0")]
    assert off[3][0] == pytest.approx(1000.0 + 3 * ramp_fade.CARRIER_NS)
    rises = [time for (time, level), (_, after) in zip(pwm, pwm[1:]) if level == "0" and after == "{dvdd}"]
    assert rises == pytest.approx([boundary + 16 * tick, boundary + ramp_fade.CARRIER_NS + 16 * tick])
    assert pwm[3][0] - pwm[1][0] == pytest.approx(32 * tick)


# FILES

def test_rewrites_both_channels_and_keeps_the_rest(tmp_path):
    recorded, out = tmp_path / "ramp.spice", tmp_path / "fade.spice"
    recorded.write_text(RECORDED)
    subprocess.run([sys.executable, ramp_fade.__file__, str(recorded), str(out), "--carriers", "4",
                    "--stop-us", "5"], check=True)
    text = out.read_text()
    found = ramp_fade.sources(text)
    assert set(found) == {"pl0", "pr0", "ol0", "or0", "ck0", "en_in"}
    assert found["en_in"][1] == ramp_fade.sources(RECORDED)["en_in"][1]
    assert ramp_fade.first_fall(found["or0"][1]) > ramp_fade.first_fall(found["ol0"][1])


def test_missing_source_is_an_error(tmp_path):
    recorded = tmp_path / "ramp.spice"
    recorded.write_text(RECORDED.replace("Vor0 or0", "Vxx0 xx0"))
    result = subprocess.run([sys.executable, ramp_fade.__file__, str(recorded), str(tmp_path / "fade.spice"),
                             "--carriers", "4", "--stop-us", "5"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no source Vor0" in result.stderr
    assert not (tmp_path / "fade.spice").exists()


def test_short_pump_clock_is_an_error(tmp_path):
    recorded = tmp_path / "ramp.spice"
    recorded.write_text(RECORDED)
    result = subprocess.run([sys.executable, ramp_fade.__file__, str(recorded), str(tmp_path / "fade.spice"),
                             "--carriers", "4", "--stop-us", "50"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "pump clock" in result.stderr
    assert not (tmp_path / "fade.spice").exists()
