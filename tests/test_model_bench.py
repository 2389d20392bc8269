import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402

SETTINGS = {"vdd": 1.8, "rise_delay_ns": 3.7, "rise_dead_ns": 1.4, "fall_delay_ns": 3.4, "fall_dead_ns": 1.5,
            "ron_p": 0.7, "ron_n": 0.68, "diode_v": 0.87, "pump_rout": 1.39}


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    bench.write_parameters(path, SETTINGS, "tt")
    assert bench.read_parameters(path) == pytest.approx(SETTINGS)


def test_parameters_missing_file(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_parameters(tmp_path / "none.txt")


def test_parameters_garbled_and_short(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("vdd = 1.8\nron_p is 0.7\n")
    with pytest.raises(bench.BenchError, match="line 2"):
        bench.read_parameters(path)
    path.write_text("vdd = 1.8\n")
    with pytest.raises(bench.BenchError, match="no rise_delay_ns"):
        bench.read_parameters(path)


# DECK COMPOSITION

def test_flatten_inlines_and_drops_netlist_cells(tmp_path):
    (tmp_path / "part.spice").write_text("R1 a b 1k\n")
    (tmp_path / "deck.spice").write_text(
        f"title\n.include part.spice\n.include {bench.ROOT / 'cells' / 'hd_pump.spice'}\n.end\n")
    lines = bench.flatten(tmp_path / "deck.spice", {"hd_pump"})
    assert lines == ["title", "R1 a b 1k"]


def test_flatten_missing_include(tmp_path):
    (tmp_path / "deck.spice").write_text("title\n.include gone.spice\n")
    with pytest.raises(bench.BenchError, match="missing deck file"):
        bench.flatten(tmp_path / "deck.spice", set())


# MODEL IMAGE

def test_model_refuses_a_missing_setting(tmp_path):
    if not bench.MODEL.is_file():
        pytest.fail(f"missing model image {bench.MODEL}; run make build")
    result = subprocess.run([str(bench.MODEL), "+vdd=1.8"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "+rise_delay_ns is missing" in result.stdout + result.stderr


def test_model_positive_above_negative(tmp_path):
    if not bench.MODEL.is_file():
        pytest.fail(f"missing model image {bench.MODEL}; run make build")
    positive, _ = bench.dc_output(tmp_path, "positive", SETTINGS, (29, 30))
    negative, _ = bench.dc_output(tmp_path, "negative", SETTINGS, (2, 3))
    # 59 ticks of 64 between 1.8 V and -1.8 V is 1.519 V less the drops of a few percent.
    assert 1.35 < positive.min() < 1.519
    assert -1.519 < negative.max() < -1.25


def test_model_refuses_a_garbled_code_file(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("16 16 16\n")
    with pytest.raises(bench.BenchError, match="not four codes"):
        bench.run_model(tmp_path, "garbled", SETTINGS, codes, 0, 10)


# NGSPICE RUNS

def test_unsettled_output_keeps_its_cpu(tmp_path):
    (tmp_path / "run.sp").write_text("drift guard\n.control\necho \"output: the outputs drift 41.5 mV across the "
                                     "window; run make settle for this circuit\"\nquit 1\n.endc\n.end\n")
    with pytest.raises(bench.UnsettledError, match="drift 41.5 mV") as caught:
        bench.run_ngspice("output", tmp_path, ["pos_v"])
    assert caught.value.cpu >= 0


def test_failed_run_is_not_unsettled(tmp_path):
    (tmp_path / "run.sp").write_text("failing deck\n.control\necho \"pos_v = 1.4\"\nquit 1\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="ngspice exited with 1") as caught:
        bench.run_ngspice("output", tmp_path, ["pos_v"])
    assert not isinstance(caught.value, bench.UnsettledError)


def test_missing_figure_fails(tmp_path):
    (tmp_path / "run.sp").write_text("quiet deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"neg_v = 1.3\"\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="no figure pos_v"):
        bench.run_ngspice("output", tmp_path, ["pos_v", "neg_v"])
