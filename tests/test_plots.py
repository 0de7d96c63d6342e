import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc", "plots"))

import runs  # noqa: E402

CASES = os.path.join(HERE, "cases")
LIMITS = os.path.join(HERE, "..", "signoff", "drico.limits.toml")


# SWEEP PRINTOUT

def test_sweep_points_sorted_by_cmpos():
    points = runs.read_sweep(os.path.join(CASES, "sweep_good.txt"))
    assert [point["cmpos"] for point in points] == [0.0, 0.5, 1.0]
    assert points[0]["corner"] == "tt"
    assert points[0]["delay_ns"] == pytest.approx(0.87028)
    assert points[1]["duty_pct"] == pytest.approx(49.984)
    assert points[2]["supply_ma"] == pytest.approx(1.2052)
    assert points[2]["supply_io_ma"] + points[2]["supply_core_ma"] == pytest.approx(1.2052, abs=1e-4)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_failed_point.txt", "sweep_two_corners.txt",
                                  "wrdata_empty.txt", "wave_good.txt", "no_such_file.txt"])
def test_sweep_refuses_bad_input(name):
    with pytest.raises(runs.RunError):
        runs.read_sweep(os.path.join(CASES, name))


# CORNERS

def test_common_mode_from_cmpos():
    vddio = runs.corner_vddio(LIMITS)
    assert vddio["tt"] == 3.3
    assert vddio["ss_hot"] == 2.5
    assert runs.common_mode(0.5, vddio["tt"]) == pytest.approx(1.65)
    assert runs.common_mode(0.0, vddio["ff_hot"]) == pytest.approx(0.3)
    assert runs.common_mode(1.0, vddio["ss_hot"]) == pytest.approx(2.2)


def test_sweeps_need_every_corner(tmp_path):
    shutil.copy(os.path.join(CASES, "sweep_good.txt"), tmp_path / "clk_tt.txt")
    with pytest.raises(runs.RunError):
        runs.load_sweeps(str(tmp_path), LIMITS)


# WAVEFORM

def test_wave_columns():
    wave = runs.read_wave(os.path.join(CASES, "wave_good.txt"))
    assert wave["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert wave["v(clk_out)"] == pytest.approx([0.0, 1.2, 0.0])
    assert wave["va"][1] == pytest.approx(1.5)
    assert wave["vb"][1] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["wave_no_stage.txt", "wrdata_text.txt", "wrdata_short_row.txt",
                                  "sweep_good.txt", "no_such_file.txt"])
def test_wave_refuses_bad_input(name):
    with pytest.raises(runs.RunError):
        runs.read_wave(os.path.join(CASES, name))


# MODEL SWEEP

def test_model_sweep_rows(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# header\n" + " ".join(runs.MODEL_COLUMNS) + "\n"
                    "3.30 1.20 27 100 0.50 1.650 0.8714 0.8702 49.988 ok\n"
                    "3.30 1.20 27 40 0.50 1.650 - - - held\n")
    rows = runs.read_model_sweep(str(path))
    assert rows[0]["rise_ns"] == pytest.approx(0.8714) and rows[0]["fall_ns"] == pytest.approx(0.8702)
    assert rows[1]["status"] == "held" and rows[1]["rise_ns"] is None


@pytest.mark.parametrize("body", ["3.30 1.20 27 100 0.50 1.650 0.87 0.87 49.9 fine\n",
                                  "3.30 1.20 27 100 0.50 1.650 - 0.87 49.9 ok\n",
                                  "3.30 1.20 27 100 0.50\n", ""])
def test_model_sweep_refuses_bad_rows(tmp_path, body):
    path = tmp_path / "sweep.txt"
    path.write_text(" ".join(runs.MODEL_COLUMNS) + "\n" + body)
    with pytest.raises(runs.RunError):
        runs.read_model_sweep(str(path))


def test_model_sweep_refuses_missing_file():
    with pytest.raises(runs.RunError):
        runs.read_model_sweep(os.path.join(CASES, "no_such_file.txt"))
