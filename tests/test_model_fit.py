import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

KNOWN = {
    "vddio_fit": 3.3, "vdd_fit": 1.2, "temp_fit": 27.0,
    "stage_rise_ns": 0.40, "stage_fall_ns": 0.36,
    "merge_rise_ns": 0.20, "merge_fall_ns": 0.26,
    "lsdrv_rise_ns": 0.25, "lsdrv_fall_ns": 0.30,
    "overdrive_n_mv": 20.0, "overdrive_p_mv": 30.0,
    "cm_n_on_v": 0.9, "headroom_p_v": 1.0, "handover_width_v": fit.HANDOVER_WIDTH_V,
    "share_vddio": 0.2, "vddio_knee_v": fit.VDDIO_KNEE_V, "share_vdd": 0.6, "vdd_knee_v": fit.VDD_KNEE_V,
    "k_temp_per_k": 0.002,
    "input_min_mv": 50.0, "vddio_min_v": 2.5, "vdd_min_v": 1.08,
}


# WAVEFORMS WITH KNOWN CROSSINGS

def ramp_wave(t, edges, low, high, start_high=False):
    """Levels switching linearly over 10 ps at each edge time."""
    values = []
    for time in t:
        level = high if start_high else low
        for when in edges:
            other = low if level == high else high
            if time >= when + 5e-12:
                level = other
                continue
            if time > when - 5e-12:
                level += (other - level) * (time - (when - 5e-12)) / 10e-12
            break
        values.append(level)
    return values


def synthetic_point(rise_delays, fall_delays, vddio=3.3, vdd=1.2, stage_levels=None):
    """Pins start high, fall at 1.2 ns, rise at 6.2 ns, fall at 11.2 ns."""
    t = [i * 2e-12 for i in range(7000)]
    pin_edges = [1.2e-9, 6.2e-9, 11.2e-9]
    inp = ramp_wave(t, pin_edges, 1.6, 1.7, start_high=True)
    inn = ramp_wave(t, pin_edges, 1.6, 1.7, start_high=False)
    rise_at, fall_at = 6.2e-9, 11.2e-9

    def follow(key, low, high, invert=False):
        edges = [1.2e-9 + fall_delays[key], rise_at + rise_delays[key], fall_at + fall_delays[key]]
        return ramp_wave(t, edges, low, high, start_high=not invert)

    low, high = stage_levels or (0.0, vddio)
    a = follow("stage_a", low, high)
    b = follow("stage_b", low, high, invert=True)
    y = follow("core", 0.0, vddio)
    yb = follow("core", 0.0, vddio, invert=True)
    clk = follow("total", 0.0, vdd)
    return t, inp, inn, a, b, y, yb, clk


def test_point_delays_known_answer():
    rise = {"stage_a": 0.30e-9, "stage_b": 0.32e-9, "core": 0.55e-9, "total": 0.80e-9}
    fall = {"stage_a": 0.40e-9, "stage_b": 0.42e-9, "core": 0.65e-9, "total": 0.95e-9}
    delays = fit.point_delays(*synthetic_point(rise, fall), 3.3, 1.2)
    for direction, expected in ((+1, rise), (-1, fall)):
        for key in ("stage_a", "stage_b", "core", "total"):
            assert delays[direction][key] == pytest.approx(expected[key], abs=2e-12)
        assert delays[direction]["lsdrv"] == pytest.approx(expected["total"] - expected["core"], abs=2e-12)
        assert delays[direction]["slope"] == pytest.approx(0.2 / 10e-12, rel=0.05)


def test_stage_clamped_below_half_supply():
    rise = {"stage_a": 0.30e-9, "stage_b": 0.32e-9, "core": 0.55e-9, "total": 0.80e-9}
    fall = {"stage_a": 0.40e-9, "stage_b": 0.42e-9, "core": 0.65e-9, "total": 0.95e-9}
    delays = fit.point_delays(*synthetic_point(rise, fall, stage_levels=(1.0, 1.4)), 3.3, 1.2)
    assert delays[+1]["stage_a"] == pytest.approx(0.30e-9, abs=2e-12)
    assert delays[-1]["stage_b"] == pytest.approx(0.42e-9, abs=2e-12)


def test_point_delays_other_order():
    rise = {"stage_a": 0.40e-9, "stage_b": 0.42e-9, "core": 0.65e-9, "total": 0.95e-9}
    fall = {"stage_a": 0.30e-9, "stage_b": 0.32e-9, "core": 0.55e-9, "total": 0.80e-9}
    delays = fit.point_delays(*synthetic_point(rise, fall), 3.3, 1.2)
    assert delays[+1]["total"] == pytest.approx(0.95e-9, abs=2e-12)
    assert delays[-1]["total"] == pytest.approx(0.80e-9, abs=2e-12)


def test_point_without_output_edge_fails():
    rise = {"stage_a": 0.3e-9, "stage_b": 0.3e-9, "core": 0.5e-9, "total": 0.8e-9}
    t, inp, inn, a, b, y, yb, clk = synthetic_point(rise, rise)
    flat = [0.0] * len(t)
    with pytest.raises(MeasureError):
        fit.point_delays(t, inp, inn, a, b, y, yb, flat, 3.3, 1.2)


def test_too_few_input_crossings_fail():
    t = [i * 1e-11 for i in range(100)]
    with pytest.raises(MeasureError):
        fit.input_crossings(t, [0.1] * 100)


# FIT ON DATA MADE BY THE MODEL'S OWN EQUATIONS

def modelled_point(amplitude, fraction, vddio, vdd, temp, params=KNOWN):
    cm = fit.vcm_of(fraction, vddio)
    slope = 0.6 * amplitude / 200e-12
    delays = {}
    for direction in (+1, -1):
        rising = direction > 0
        core = fit.core_delay_s(rising, slope, cm, vddio, temp, params)
        total = fit.total_delay_s(rising, slope, cm, vddio, vdd, temp, params)
        thermal = 1.0 + params["k_temp_per_k"] * (temp - params["temp_fit"])
        stage_a = 1e-9 * (params["stage_rise_ns"] if rising else params["stage_fall_ns"])
        stage_b = 1e-9 * (params["stage_fall_ns"] if rising else params["stage_rise_ns"])
        delays[direction] = {"slope": slope, "stage_a": stage_a * thermal, "stage_b": stage_b * thermal,
                             "core": core, "lsdrv": total - core, "total": total}
    return {"amplitude": amplitude, "cm_fraction": fraction, "vddio": vddio, "vdd": vdd, "delays": delays}


def test_fit_recovers_known_parameters():
    points = fit.block_points(3.3, 1.2)
    results = [modelled_point(p["amplitude"], p["cm_fraction"], p["vddio"], p["vdd"], 27.0) for p in points]
    amplitude, fraction = fit.SLOPE_POINT
    thermal = [modelled_point(amplitude, fraction, 3.3, 1.2, 105.0)]
    params, figures = fit.fit_params(results, thermal, 3.3, 1.2, 27.0, 78.0)
    assert figures["fit_rms_ps"] < 0.5
    for name in ("stage_rise_ns", "stage_fall_ns", "merge_rise_ns", "merge_fall_ns", "lsdrv_rise_ns",
                 "lsdrv_fall_ns"):
        assert params[name] == pytest.approx(KNOWN[name], abs=0.002), name
    for name in ("overdrive_n_mv", "overdrive_p_mv"):
        assert params[name] == pytest.approx(KNOWN[name], rel=0.05), name
    for name in ("cm_n_on_v", "headroom_p_v"):
        assert params[name] == pytest.approx(KNOWN[name], abs=0.026), name
    assert params["share_vddio"] == pytest.approx(KNOWN["share_vddio"], abs=0.01)
    assert params["share_vdd"] == pytest.approx(KNOWN["share_vdd"], rel=0.02)
    assert params["k_temp_per_k"] == pytest.approx(KNOWN["k_temp_per_k"], rel=0.05)


def test_supply_terms_taken_against_the_same_point():
    points = fit.block_points(3.3, 1.2)
    results = [modelled_point(p["amplitude"], p["cm_fraction"], p["vddio"], p["vdd"], 27.0) for p in points]
    amplitude, fraction = fit.SLOPE_POINT
    thermal = [modelled_point(amplitude, fraction, 3.3, 1.2, 105.0)]
    # The level shifter runs 10% slower at the supply point than the grid's mean, at every supply
    # and temperature, which must move neither term
    for result in results + thermal:
        if (result["amplitude"], result["cm_fraction"]) == fit.SLOPE_POINT:
            for d in result["delays"].values():
                d["total"] += 0.1 * d["lsdrv"]
                d["lsdrv"] *= 1.1
    params, _ = fit.fit_params(results, thermal, 3.3, 1.2, 27.0, 78.0)
    assert params["share_vdd"] == pytest.approx(KNOWN["share_vdd"], rel=0.02)
    assert params["k_temp_per_k"] == pytest.approx(KNOWN["k_temp_per_k"], rel=0.05)


def test_supply_points_at_the_far_ends():
    moved = fit.block_points(2.5, 1.08)[-2:]
    assert (moved[0]["vddio"], moved[0]["vdd"]) == (3.6, 1.08)
    assert (moved[1]["vddio"], moved[1]["vdd"]) == (2.5, 1.32)
    moved = fit.block_points(3.3, 1.2)[-2:]
    assert (moved[0]["vddio"], moved[1]["vdd"]) == (2.5, 1.08)
    assert fit.far_end(105.0, *fit.TEMP_RANGE) == -40.0
    assert fit.far_end(27.0, *fit.TEMP_RANGE) == 105.0


def test_supply_scale_known_answer():
    assert fit.supply_scale(0.5, 2.525, 3.3, 1.75) == pytest.approx(1.5)
    assert fit.supply_scale(0.5, 1.1, 1.2, 0.7) == pytest.approx(1.125)
    assert fit.supply_scale(0.5, 3.3, 3.3, 1.75) == pytest.approx(1.0)


def test_fit_needs_both_edges():
    with pytest.raises(fit.FitError):
        fit.fit_handover([(True, 3e8, 1.0, 3.3, 1e-9)] * 4, 0.4e-9)


# WORST EDGE

def test_delay_error_takes_worse_edge_both_orders():
    circuit = {+1: 1.0e-9, -1: 1.0e-9}
    assert fit.delay_error_pct({+1: 1.05e-9, -1: 0.98e-9}, circuit) == pytest.approx(5.0)
    assert fit.delay_error_pct({+1: 0.98e-9, -1: 1.05e-9}, circuit) == pytest.approx(5.0)
    assert fit.delay_error_pct({+1: 0.90e-9, -1: 1.0e-9}, circuit) == pytest.approx(10.0)


# FILES

def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_params(path, KNOWN, "test")
    assert fit.read_params(path) == pytest.approx(KNOWN)


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_short.txt"])
def test_bad_params_fail(name):
    with pytest.raises((fit.FitError, ValueError)):
        fit.read_params(os.path.join(CASES, name))


def test_missing_params_fail():
    with pytest.raises(OSError):
        fit.read_params(os.path.join(CASES, "no_such_file.txt"))


def test_garbled_edges_fail(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("0.000000 0\n5.1 z\n")
    with pytest.raises(fit.FitError):
        fit.read_edges(path)


# SWEEP CYCLES

def test_cycle_figures_known_answer():
    crossings = [(5.1, 10.1), (15.1, 20.1)]
    edges = [(0.0, "0"), (5.7e-9, "1"), (10.8e-9, "0"), (15.6e-9, "1"), (20.9e-9, "0"), (40e-9, "0")]
    first, second = sweep.cycle_figures(edges, crossings)
    assert first["rise_ns"] == pytest.approx(0.6) and first["fall_ns"] == pytest.approx(0.7)
    assert first["duty_pct"] == pytest.approx(51.0)
    assert second["rise_ns"] == pytest.approx(0.5) and second["fall_ns"] == pytest.approx(0.8)
    assert second["duty_pct"] == pytest.approx(53.0)


def test_cycle_figures_held_and_unknown():
    crossings = [(5.1, 10.1), (15.1, 20.1)]
    assert [r["status"] for r in sweep.cycle_figures([(0.0, "0"), (40e-9, "0")], crossings)] == ["held", "held"]
    assert [r["status"] for r in sweep.cycle_figures([(0.0, "x"), (40e-9, "x")], crossings)] == \
        ["unknown", "unknown"]


# CROSSINGS OF THE RANGES

def test_served_temperatures_of_the_locked_corners():
    corners = fit.read_corners(os.path.join(ROOT, fit.LIMITS))
    served = {name: fit.served_temperatures(name, corners) for name, _, _ in corners}
    assert served == {"tt": [-40.0, 105.0], "ss_cold": [-40.0], "ss_hot": [105.0],
                      "ff_hot": [-40.0, 105.0], "fs_cold": [-40.0, 105.0]}


@pytest.mark.parametrize("order", [1, -1])
def test_served_temperatures_take_the_nearest_fit(order):
    corners = [("slow_warm", "ss", 60.0), ("slow_cool", "ss", 0.0), ("typical", "tt", 27.0)][::order]
    assert fit.served_temperatures("slow_cool", corners) == [-40.0]
    assert fit.served_temperatures("slow_warm", corners) == [105.0]
    assert fit.served_temperatures("typical", corners) == [-40.0, 105.0]


def test_unknown_corner_fails():
    with pytest.raises(fit.FitError):
        fit.served_temperatures("nokit_corner", [("tt", "tt", 27.0)])


def test_crossing_points_leave_out_the_fit_point():
    at_end = fit.crossing_points([-40.0], 2.5, 1.08, -40.0)
    assert len(at_end) == 3
    assert {"temp": -40.0, "vddio": 3.6, "vdd": 1.32} in at_end
    assert {"temp": -40.0, "vddio": 2.5, "vdd": 1.08} not in at_end
    assert len(fit.crossing_points([-40.0, 105.0], 3.3, 1.2, 27.0)) == 8


@pytest.mark.parametrize("name", ["limits_garbled.toml", "limits_no_temp.toml", "limits_no_corner.toml"])
def test_bad_limits_fail(name):
    with pytest.raises(fit.FitError):
        fit.read_corners(os.path.join(CASES, name))


def test_signed_error_takes_worse_edge_both_orders():
    circuit = {+1: 1.0e-9, -1: 2.0e-9}
    assert fit.signed_error_pct({+1: 0.8e-9, -1: 2.1e-9}, circuit) == pytest.approx(-20.0)
    assert fit.signed_error_pct({+1: 1.1e-9, -1: 1.6e-9}, circuit) == pytest.approx(-20.0)
    assert fit.signed_error_pct({+1: 1.3e-9, -1: 1.9e-9}, circuit) == pytest.approx(30.0)
