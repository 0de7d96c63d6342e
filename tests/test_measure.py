import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
PERIOD = 10e-9
STEP = 5e-12


# SIGNAL BUILDERS

def trapezoid(times, edges, low, high, transition):
    """Level at each time for a signal that starts at low and toggles at the listed mid-level edges."""
    values = []
    for time in times:
        level = low
        for index, edge in enumerate(edges):
            rising = index % 2 == 0
            share = min(max((time - edge) / transition + 0.5, 0.0), 1.0)
            if time < edge - transition / 2:
                break
            level = low + (high - low) * share if rising else high - (high - low) * share
        values.append(level)
    return values


def clock_table(cycles=16, rise_delay=0.8e-9, fall_delay=0.5e-9, vdd=1.2, drop=(), glitch=(),
                inverted=False, iddio=0.5e-3, idd=0.2e-3, out_transition=100e-12):
    stop = (cycles + 0.5) * PERIOD
    times = [i * STEP for i in range(int(stop / STEP))]
    in_edges = []
    for k in range(cycles + 1):
        in_edges += [k * PERIOD + 1e-9, k * PERIOD + 1e-9 + PERIOD / 2]
    vin = trapezoid(times, in_edges, -0.05, 0.05, 267e-12)
    out_edges = []
    for k in range(cycles + 1):
        if k in drop:
            continue
        up = k * PERIOD + 1e-9 + rise_delay + (PERIOD / 2 if inverted else 0)
        down = k * PERIOD + 1e-9 + PERIOD / 2 + fall_delay + (PERIOD / 2 if inverted else 0)
        out_edges += [up, down]
        if k in glitch:
            out_edges += [up + 2e-9, up + 2.3e-9]
    out_edges.sort()
    vout = trapezoid(times, out_edges, 0.0, vdd, out_transition)
    return {"time": times, "v(inp)": [v / 2 + 1.65 for v in vin],
            "v(inn)": [-v / 2 + 1.65 for v in vin], "v(clk_out)": vout,
            "iddio": [iddio] * len(times), "idd": [idd] * len(times)}


# CLOCK BENCH

def test_signal_crossings_skip_noise_on_an_idle_input():
    t = [i * 1e-11 for i in range(3000)]
    v = [(1e-10 if (i // 7) % 2 else -1e-10) for i in range(1000)]
    v += [0.05 * math.sin(2 * math.pi * 1e8 * (time - t[1000])) for time in t[1000:]]
    rises = measure.signal_crossings(t, v, +1)
    falls = measure.signal_crossings(t, v, -1)
    assert rises == pytest.approx([20e-9], abs=2e-12)
    assert falls == pytest.approx([15e-9, 25e-9], abs=2e-12)
    assert measure.crossings(t, v, 0.0, +1)[0] < 10e-9


def test_clock_ignores_noise_before_the_first_edge():
    table = clock_table()
    vin_p, vin_n = table["v(inp)"], table["v(inn)"]
    for i, time in enumerate(table["time"]):
        if time < 0.9e-9:
            wiggle = 1e-10 if (i // 3) % 2 else -1e-10
            vin_p[i], vin_n[i] = 1.65 + wiggle, 1.65
    figures = measure.clk_figures(table, 1.2, 100.0)
    assert figures["bad_cycles"] == 0
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.05)


def test_clock_known_answer():
    figures = measure.clk_figures(clock_table(), 1.2, 100.0)
    assert figures["bad_cycles"] == 0
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.05)
    assert figures["delay_ns"] == pytest.approx(0.8, abs=0.005)
    assert figures["delay_rise_ns"] == pytest.approx(0.8, abs=0.005)
    assert figures["delay_fall_ns"] == pytest.approx(0.5, abs=0.005)
    assert figures["supply_ma"] == pytest.approx(0.7, rel=1e-3)
    assert figures["supply_io_ma"] == pytest.approx(0.5, rel=1e-3)
    assert figures["edge_ps"] == pytest.approx(60.0, abs=2.0)


def test_clock_swapped_delays_give_high_duty():
    figures = measure.clk_figures(clock_table(rise_delay=0.5e-9, fall_delay=0.8e-9), 1.2, 100.0)
    assert figures["duty_pct"] == pytest.approx(53.0, abs=0.05)
    assert figures["delay_rise_ns"] == pytest.approx(0.5, abs=0.005)


def test_clock_counts_missing_and_extra_pulses():
    figures = measure.clk_figures(clock_table(drop=(6,), glitch=(9, 12)), 1.2, 100.0)
    assert figures["bad_cycles"] == 3
    assert figures["duty_pct"] == pytest.approx(0.0, abs=0.5)


def test_clock_ignores_the_first_four_cycles():
    figures = measure.clk_figures(clock_table(drop=(1, 3)), 1.2, 100.0)
    assert figures["bad_cycles"] == 0


def test_clock_inverted_output_is_bad_everywhere():
    figures = measure.clk_figures(clock_table(inverted=True), 1.2, 100.0)
    assert figures["bad_cycles"] == 12
    assert "delay_ns" not in figures


def test_clock_low_swing_is_bad():
    table = clock_table()
    table["v(clk_out)"] = [0.2 + 0.8 * v for v in table["v(clk_out)"]]
    figures = measure.clk_figures(table, 1.2, 100.0)
    assert figures["bad_cycles"] == 12


def test_clock_delay_past_half_period_is_bad():
    figures = measure.clk_figures(clock_table(rise_delay=5.5e-9, fall_delay=5.5e-9), 1.2, 100.0)
    assert figures["bad_cycles"] == 12


def test_clock_short_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.clk_figures(clock_table(cycles=10), 1.2, 100.0)


def test_clock_judges_twelve_cycles_after_four():
    figures = measure.clk_figures(clock_table(cycles=16, drop=(16,)), 1.2, 100.0)
    assert figures["bad_cycles"] == 0
    figures = measure.clk_figures(clock_table(cycles=16, drop=(15,)), 1.2, 100.0)
    assert figures["bad_cycles"] == 1


def test_clock_missing_column_fails():
    table = clock_table()
    del table["idd"]
    with pytest.raises(measure.MeasureError):
        measure.clk_figures(table, 1.2, 100.0)


def test_merge_figures_known_answer():
    table = clock_table()
    times = table["time"]
    edges = []
    for k in range(17):
        edges += [k * PERIOD + 1e-9 + 0.3e-9, k * PERIOD + 1e-9 + PERIOD / 2 + 0.45e-9]
    a = trapezoid(times, edges, 0.0, 3.3, 300e-12)
    table["va"] = a
    table["vb"] = [3.3 - v for v in a]
    figures = measure.clk_figures(table, 1.2, 100.0)
    assert figures["merge_rise_ps"] == pytest.approx(300.0, abs=3)
    assert figures["merge_fall_ps"] == pytest.approx(450.0, abs=3)
    assert figures["merge_ps"] == pytest.approx(450.0, abs=3)
    assert figures["merge_split_ps"] == pytest.approx(150.0, abs=5)
    assert figures["merge_skew_ps"] == pytest.approx(-150.0, abs=5)


def test_merge_skew_keeps_its_sign_when_the_edges_swap():
    table = clock_table()
    times = table["time"]
    edges = []
    for k in range(17):
        edges += [k * PERIOD + 1e-9 + 0.45e-9, k * PERIOD + 1e-9 + PERIOD / 2 + 0.3e-9]
    a = trapezoid(times, edges, 0.0, 3.3, 300e-12)
    table["va"] = a
    table["vb"] = [3.3 - v for v in a]
    figures = measure.clk_figures(table, 1.2, 100.0)
    assert figures["merge_skew_ps"] == pytest.approx(150.0, abs=5)
    assert figures["merge_ps"] == pytest.approx(450.0, abs=3)


def test_merge_skips_bad_cycles_and_still_counts_them():
    table = clock_table(drop=(8,))
    times = table["time"]
    edges = []
    for k in range(17):
        if k == 8:
            continue
        edges += [k * PERIOD + 1e-9 + 0.3e-9, k * PERIOD + 1e-9 + PERIOD / 2 + 0.45e-9]
    a = trapezoid(times, edges, 0.0, 3.3, 300e-12)
    table["va"] = a
    table["vb"] = [3.3 - v for v in a]
    figures = measure.clk_figures(table, 1.2, 100.0)
    assert figures["bad_cycles"] == 1
    assert figures["merge_fall_ps"] == pytest.approx(450.0, abs=3)


def test_clock_edge_right_after_the_input_crossing_does_not_crash():
    figures = measure.clk_figures(clock_table(rise_delay=1e-12, out_transition=2e-12), 1.2, 100.0)
    assert figures["bad_cycles"] == 0
    assert figures["delay_rise_ns"] == pytest.approx(0.001, abs=0.003)


# WORST PICK

@pytest.mark.parametrize("values, expected", [
    ([46.0, 53.5], 46.0), ([53.5, 46.0], 46.0),
    ([52.0, 49.0], 52.0), ([49.0, 52.0], 52.0),
])
def test_worst_from_center_keeps_sign_in_both_orders(values, expected):
    assert measure.worst_from_center(values, 50.0) == expected


def test_clock_duty_picks_worst_cycle_in_both_orders():
    for late_cycle, other in ((7, 15), (15, 7)):
        table = clock_table()
        times = table["time"]
        edges = []
        for k in range(17):
            fall_delay = 0.5e-9
            if k == late_cycle:
                fall_delay = 0.1e-9
            if k == other:
                fall_delay = 0.95e-9
            edges += [k * PERIOD + 1e-9 + 0.8e-9, k * PERIOD + 1e-9 + PERIOD / 2 + fall_delay]
        table["v(clk_out)"] = trapezoid(times, edges, 0.0, 1.2, 100e-12)
        figures = measure.clk_figures(table, 1.2, 100.0)
        assert figures["duty_pct"] == pytest.approx(43.0, abs=0.05)
        assert figures["delay_fall_ns"] == pytest.approx(0.95, abs=0.005)


# RAMP BENCH

def ramp_table(trip_up, trip_down, vdd=1.2, chatter=False):
    times = [i * 0.5e-9 for i in range(1601)]
    vin = [(-0.05 + 0.1 * t / 400e-9) if t <= 400e-9 else (0.05 - 0.1 * (t - 400e-9) / 400e-9)
           for t in times]
    vout, state = [], 0.0
    for t, v in zip(times, vin):
        if t <= 400e-9 and v >= trip_up:
            state = vdd
        if t > 400e-9 and v <= trip_down:
            state = 0.0
        if chatter and 100e-9 < t < 101e-9:
            state = vdd
        if chatter and 101e-9 <= t < 102e-9:
            state = 0.0
        vout.append(state)
    return {"time": times, "v(inp)": [1.65 + v / 2 for v in vin],
            "v(inn)": [1.65 - v / 2 for v in vin], "v(clk_out)": vout}


def test_ramp_known_trips():
    figures = measure.ramp_figures(ramp_table(0.003, -0.001), 1.2)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.15)
    assert figures["hysteresis_mv"] == pytest.approx(4.0, abs=0.15)
    assert figures["extra_crossings"] == 0


def test_ramp_negative_offset_keeps_sign():
    figures = measure.ramp_figures(ramp_table(-0.002, -0.006), 1.2)
    assert figures["offset_mv"] == pytest.approx(-4.0, abs=0.15)
    assert figures["hysteresis_mv"] == pytest.approx(4.0, abs=0.15)


def test_ramp_counts_chatter():
    figures = measure.ramp_figures(ramp_table(0.003, -0.001, chatter=True), 1.2)
    assert figures["extra_crossings"] == 2


def test_ramp_without_trip_fails():
    table = ramp_table(0.003, -0.001)
    table["v(clk_out)"] = [0.0] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.ramp_figures(table, 1.2)


# START-UP BENCH

def test_startup_judges_from_the_third_cycle():
    table = clock_table(cycles=20, drop=(0, 1))
    start = 0.0
    assert measure.startup_figures(table, 1.2, 100.0, start)["bad_cycles"] == 0
    table = clock_table(cycles=20, drop=(0, 1, 2))
    assert measure.startup_figures(table, 1.2, 100.0, start)["bad_cycles"] == 1


def test_startup_run_ending_early_fails():
    table = clock_table(cycles=20)
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(table, 1.2, 100.0, 1.0)


# LOOP BENCH

def loop_table(gain_function, start=1e3, stop=1e11, points=400):
    freq = [start * (stop / start) ** (i / (points - 1)) for i in range(points)]
    values = [gain_function(2j * math.pi * f) for f in freq]
    return {"frequency": freq, "re": [v.real for v in values], "im": [v.imag for v in values]}


def sixty_degree_loop(s):
    crossover = 2 * math.pi * 100e6
    pole = crossover / math.tan(math.radians(30))
    unity = crossover * math.sqrt(1 + math.tan(math.radians(30)) ** 2)
    return unity / s / (1 + s / pole)


def test_loop_known_sixty_degrees():
    figures = measure.loop_figures({"an": loop_table(sixty_degree_loop)})
    assert figures["phase_margin_deg"] == pytest.approx(60.0, abs=0.5)
    assert figures["crossover_an_mhz"] == pytest.approx(100.0, rel=0.02)


def test_loop_forty_five_degrees_and_worst_in_both_orders():
    def forty_five(s):
        crossover = 2 * math.pi * 50e6
        return crossover * math.sqrt(2) / s / (1 + s / crossover)
    for names in (("an", "ap"), ("ap", "an")):
        tables = {names[0]: loop_table(sixty_degree_loop), names[1]: loop_table(forty_five)}
        figures = measure.loop_figures(tables)
        assert figures["phase_margin_deg"] == pytest.approx(45.0, abs=0.5)


def test_loop_without_crossing_prints_180_and_peak():
    figures = measure.loop_figures({"an": loop_table(lambda s: 0.5 / (1 + s / 1e6))})
    assert figures["phase_margin_deg"] == 180.0
    assert figures["peak_an_db"] == pytest.approx(-6.02, abs=0.05)
    assert figures["crossing_loops"] == 0


def test_loop_crossing_judged_beside_a_loop_without():
    tables = {"an": loop_table(lambda s: 0.5 / (1 + s / 1e6)), "ap": loop_table(sixty_degree_loop)}
    assert measure.loop_figures(tables)["phase_margin_deg"] == pytest.approx(60.0, abs=0.5)


def test_loop_positive_feedback_reads_negative():
    figures = measure.loop_figures({"an": loop_table(lambda s: -3.0 / (1 + s / 1e6))})
    assert figures["phase_margin_deg"] == pytest.approx(-70.5, abs=0.5)


def test_loop_always_above_unity_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_figures({"an": loop_table(lambda s: 10.0 + 0 * s)})


def test_loop_with_no_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_figures({})


# NOISE BENCH

def piecewise(times, points):
    """Linear interpolation through (time, value) points, held flat outside them."""
    values = []
    for time in times:
        if time <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def noise_spectrum(gain=10.0, density=10e-9, bump=1.0):
    freq = [i * 1e7 for i in range(1, 101)]
    gains = [gain * (bump if 4e8 <= f <= 5e8 else 1.0) for f in freq]
    return {"frequency": freq, "onoise": [density] * len(freq), "gain": gains}


def slope_table(rise_mv_per_ps=3.0, fall_mv_per_ps=6.0, pin_mv_per_ps=0.3):
    """A - B and the pins toggling at 100 MHz from 1 ns, with the given slopes at zero."""
    times = [i * 5e-12 for i in range(int(31e-9 / 5e-12))]
    merged, pins = [(0.0, -0.3)], [(0.0, -0.05)]
    for k in range(3):
        for edge, level, slope in ((1e-9 + k * 1e-8, 0.3, rise_mv_per_ps),
                                   (6e-9 + k * 1e-8, -0.3, -fall_mv_per_ps)):
            half = 0.3 / abs(slope * 1e9)
            merged += [(edge - half, -level), (edge + half, level)]
            pin_half = 0.05 / (pin_mv_per_ps * 1e9)
            pins += [(edge - pin_half, -level / 6), (edge + pin_half, level / 6)]
    return {"time": times, "vab": piecewise(times, merged), "vpin": piecewise(times, pins)}


def test_noise_known_answer():
    figures = measure.noise_figures(noise_spectrum(), slope_table(), 11e-9)
    sigma = math.sqrt((10e-9) ** 2 * (1e9 - 1e7))
    assert figures["noise_out_mv"] == pytest.approx(1e3 * sigma, rel=1e-3)
    assert figures["jitter_ps"] == pytest.approx(1e12 * sigma / 3e9, rel=1e-3)
    assert figures["jitter_rise_ps"] == pytest.approx(1e12 * sigma / 3e9, rel=1e-3)
    assert figures["jitter_fall_ps"] == pytest.approx(1e12 * sigma / 6e9, rel=1e-3)
    assert figures["slope_mv_per_ps"] == pytest.approx(3.0, rel=1e-3)
    assert figures["slope_gain"] == pytest.approx(10.0, rel=1e-3)
    assert figures["jitter_dc_gain_ps"] == pytest.approx(1e12 * sigma / 10 / 0.3e9, rel=1e-3)
    assert figures["density_in_nv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20.0, rel=1e-6)
    assert figures["peak_db"] == pytest.approx(0.0, abs=1e-9)


def test_noise_worst_edge_in_both_orders():
    slow_rise = measure.noise_figures(noise_spectrum(), slope_table(3.0, 6.0), 11e-9)
    slow_fall = measure.noise_figures(noise_spectrum(), slope_table(6.0, 3.0), 11e-9)
    assert slow_rise["jitter_ps"] == pytest.approx(slow_fall["jitter_ps"], rel=1e-3)
    assert slow_fall["jitter_fall_ps"] == pytest.approx(2 * slow_fall["jitter_rise_ps"], rel=1e-3)


def test_noise_gain_peak():
    figures = measure.noise_figures(noise_spectrum(bump=2.0), slope_table(), 11e-9)
    assert figures["peak_db"] == pytest.approx(6.0206, rel=1e-3)


def test_noise_without_gain_fails():
    spectrum = noise_spectrum(gain=0.0)
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(spectrum, slope_table(), 11e-9)


def test_noise_without_crossings_after_settling_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(noise_spectrum(), slope_table(), 40e-9)


def test_noise_missing_column_fails():
    table = slope_table()
    del table["vab"]
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(noise_spectrum(), table, 11e-9)


def test_noise_sweep_short_of_100_mhz_fails():
    spectrum = {name: values[:5] for name, values in noise_spectrum().items()}
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(spectrum, slope_table(), 11e-9)


# STAGE OUTPUT OVERSHOOT

def stage_outputs(table, a_overshoot, b_overshoot):
    """A follows the input from 1 to 2 V, B the other way, each overshooting on both edges."""
    times = table["time"]
    a_points, b_points = [(0.0, 1.0)], [(0.0, 2.0)]
    for k in range(17):
        for edge, rising in ((k * PERIOD + 1e-9, True), (k * PERIOD + 6e-9, False)):
            for points, share in ((a_points, a_overshoot), (b_points, b_overshoot)):
                up = rising == (points is a_points)
                start, end = (1.0, 2.0) if up else (2.0, 1.0)
                peak = end + (share if up else -share)
                points += [(edge + 0.3e-9, start), (edge + 0.5e-9, peak), (edge + 1.5e-9, end)]
    table["va"] = piecewise(times, a_points)
    table["vb"] = piecewise(times, b_points)
    return table


def test_overshoot_known_answer():
    figures = measure.clk_figures(stage_outputs(clock_table(), 0.2, 0.1), 1.2, 100)
    assert figures["overshoot_a_pct"] == pytest.approx(20.0, rel=1e-3)
    assert figures["overshoot_b_pct"] == pytest.approx(10.0, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(20.0, rel=1e-3)


def test_overshoot_worst_in_both_orders():
    figures = measure.clk_figures(stage_outputs(clock_table(), 0.1, 0.2), 1.2, 100)
    assert figures["overshoot_pct"] == pytest.approx(20.0, rel=1e-3)
    assert figures["overshoot_a_pct"] == pytest.approx(10.0, rel=1e-3)


def test_overshoot_of_a_clean_edge_is_zero():
    figures = measure.clk_figures(stage_outputs(clock_table(), 0.0, 0.0), 1.2, 100)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


# SLOW SINE WITH NOISE

def chatter_table(glitch=(), stuck=(), noise=2e-3, cycles=5, seed=5):
    """A 10 MHz sine of 100 mV at the pins with seeded noise, and CLK_OUT switching 2 ns
    after each clean crossing."""
    import random
    draw = random.Random(seed)
    period = 100e-9
    times = [i * 0.1e-9 for i in range(int(cycles * period / 0.1e-9))]
    vin = [0.1 * math.sin(2 * math.pi * time / period) + draw.gauss(0, noise) for time in times]
    edges = []
    for k in range(cycles + 1):
        if k in stuck:
            continue
        edges += [k * period + 2e-9, k * period + period / 2 + 2e-9]
        if k in glitch:
            edges += [k * period + 10e-9, k * period + 10.5e-9]
    edges.sort()
    vout = trapezoid(times, edges, 0.0, 1.2, 50e-12)
    return {"time": times, "v(inp)": [1.65 + v / 2 for v in vin],
            "v(inn)": [1.65 - v / 2 for v in vin], "v(clk_out)": vout}


def test_chatter_clean_cycles():
    figures = measure.chatter_figures(chatter_table(), 1.2, 10e6)
    assert figures == {"bad_cycles": 0, "pulses_max": 1, "pulses_min": 1, "cycles": 3}


def test_chatter_counts_an_extra_pulse():
    figures = measure.chatter_figures(chatter_table(glitch=(3,)), 1.2, 10e6)
    assert figures["bad_cycles"] == 1
    assert figures["pulses_max"] == 2


def test_chatter_counts_a_missing_pulse():
    figures = measure.chatter_figures(chatter_table(stuck=(3,)), 1.2, 10e6)
    assert figures["bad_cycles"] >= 1
    assert figures["pulses_min"] == 0


def test_chatter_short_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.chatter_figures(chatter_table(cycles=2), 1.2, 10e6, skip=1)


def test_chatter_missing_column_fails():
    table = chatter_table()
    del table["v(clk_out)"]
    with pytest.raises(measure.MeasureError):
        measure.chatter_figures(table, 1.2, 10e6)


# FILES AND COMMAND LINE

def test_load_table_reads_a_case():
    table = measure.load_table(os.path.join(CASES, "wrdata_good.txt"))
    assert table["v(clk_out)"] == [0.0, 0.6, 1.2]
    assert table["time"][2] == pytest.approx(2e-12)


@pytest.mark.parametrize("name", ["wrdata_text.txt", "wrdata_short_row.txt", "wrdata_empty.txt",
                                  "wrdata_nan.txt", "wrdata_time_back.txt", "no_such_file.txt"])
def test_load_table_refuses_bad_input(name):
    with pytest.raises(measure.MeasureError):
        measure.load_table(os.path.join(CASES, name))


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert measure.main(["clk", "--dir", str(tmp_path), "--vdd", "1.2", "--fclk-mhz", "100"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_line_fails_without_vdd(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["ramp", "--dir", str(tmp_path)]) == 1


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_command_line_sine_judges_four_cycles_after_two(tmp_path, capsys):
    write_table(tmp_path / "sine.txt", clock_table(cycles=7))
    assert measure.main(["sine", "--dir", str(tmp_path), "--vdd", "1.2", "--fclk-mhz", "100"]) == 0
    assert "bad_cycles = 0" in capsys.readouterr().out
    write_table(tmp_path / "sine.txt", clock_table(cycles=5))
    assert measure.main(["sine", "--dir", str(tmp_path), "--vdd", "1.2", "--fclk-mhz", "100"]) == 1


def test_command_line_sine_judges_the_cycles_the_row_asks(tmp_path, capsys, monkeypatch):
    write_table(tmp_path / "sine.txt", clock_table(cycles=5))
    monkeypatch.setenv("SIGNOFF_JUDGED", "2")
    assert measure.main(["sine", "--dir", str(tmp_path), "--vdd", "1.2", "--fclk-mhz", "100"]) == 0
    assert "bad_cycles = 0" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_JUDGED", "4")
    assert measure.main(["sine", "--dir", str(tmp_path), "--vdd", "1.2", "--fclk-mhz", "100"]) == 1
    monkeypatch.setenv("SIGNOFF_JUDGED", "two")
    assert measure.main(["sine", "--dir", str(tmp_path), "--vdd", "1.2", "--fclk-mhz", "100"]) == 1


def test_command_line_noise_needs_the_transient(tmp_path, capsys):
    write_table(tmp_path / "noise.txt", noise_spectrum())
    assert measure.main(["noise", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    write_table(tmp_path / "slope.txt", slope_table())
    assert measure.main(["noise", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    assert "slope_gain = 10" in capsys.readouterr().out


def test_command_line_prints_figures(tmp_path, capsys):
    table = clock_table()
    names = list(table)
    with open(tmp_path / "clk.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    assert measure.main(["clk", "--dir", str(tmp_path), "--vdd", "1.2", "--fclk-mhz", "100"]) == 0
    out = capsys.readouterr().out
    assert "bad_cycles = 0" in out
    assert "duty_pct = 47" in out
