#!/usr/bin/env python3
"""Turns the waveforms and spectra that the DRICO benches write into the figures of the rows."""

import argparse
import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


# TABLES

def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: repeated column name")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan or inf")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: scale column {names[0]} does not increase")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing")
    return table[name]


# WAVEFORM PRIMITIVES

def crossings(t, v, level, direction):
    """Times where v crosses level, linearly interpolated; direction +1 up, -1 down."""
    found = []
    for i in range(1, len(t)):
        a = v[i - 1] - level
        b = v[i] - level
        if direction > 0 and a < 0 <= b or direction < 0 and a > 0 >= b:
            found.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return found


def signal_crossings(t, v, direction, band=1e-3):
    """Zero crossings of a differential input in one direction, each counted only once the input
    has gone from beyond -band to beyond +band (for direction +1), so solver noise on an idle
    input makes none. The time is the last zero crossing before the input passed the band."""
    found = []
    armed = False
    last = None
    for i in range(1, len(t)):
        value = direction * v[i]
        if value <= -band:
            armed, last = True, None
            continue
        a, b = direction * v[i - 1], value
        if a < 0 <= b:
            last = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
        if armed and value >= band and last is not None:
            found.append(last)
            armed, last = False, None
    return found


def extreme(t, v, start, stop, pick):
    values = [value for time, value in zip(t, v) if start <= time <= stop]
    return pick(values) if values else None


def average(t, v, start, stop):
    """Mean of v over [start, stop] by the trapezoid rule."""
    total = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], start), min(t[i], stop)
        if b <= a:
            continue
        span = t[i] - t[i - 1]
        va = v[i - 1] + (v[i] - v[i - 1]) * (a - t[i - 1]) / span
        vb = v[i - 1] + (v[i] - v[i - 1]) * (b - t[i - 1]) / span
        total += 0.5 * (va + vb) * (b - a)
    return total / (stop - start)


def high_fraction(t, v, level, start, stop):
    above = [1.0 if value > level else 0.0 for value in v]
    return average(t, above, start, stop)


def first_in(times, start, stop):
    inside = [time for time in times if start <= time < stop]
    return inside


def edge_time(t, v, low, high, at, direction):
    """20-80 % (or any low-high) transition time of the edge that crosses mid-level at 'at'."""
    if direction > 0:
        before = [x for x in crossings(t, v, low, +1) if x <= at]
        after = [x for x in crossings(t, v, high, +1) if x >= at]
    else:
        before = [x for x in crossings(t, v, high, -1) if x <= at]
        after = [x for x in crossings(t, v, low, -1) if x >= at]
    if not before or not after:
        return None
    return after[0] - before[-1]


# CYCLE JUDGE

def judge_cycles(t, vin, vout, vdd, period, skip, count=None):
    """Split the run at the input's rising zero crossings and judge each cycle of CLK_OUT.

    A cycle is good when CLK_OUT crosses vdd/2 exactly once up and once down, in that
    order, each within half a period of its input crossing, and reaches 90 % and 10 % of vdd.
    """
    rises = signal_crossings(t, vin, +1)
    falls = signal_crossings(t, vin, -1)
    if len(rises) <= skip:
        raise MeasureError(f"only {len(rises)} input cycles, {skip} are skipped")
    mid, top, bottom = vdd / 2, 0.9 * vdd, 0.1 * vdd
    ups = crossings(t, vout, mid, +1)
    downs = crossings(t, vout, mid, -1)
    cycles = []
    for index, start in enumerate(rises):
        stop = start + period
        if index < skip or stop > t[-1]:
            continue
        if count is not None and len(cycles) == count:
            break
        cycle = {"index": index, "start": start, "stop": stop, "good": False}
        fall = first_in(falls, start, stop)
        up = first_in(ups, start, stop)
        down = first_in(downs, start, stop)
        cycle["duty"] = 100.0 * high_fraction(t, vout, mid, start, stop)
        if fall and len(up) == 1 and len(down) == 1 and up[0] < down[0]:
            rise_delay = up[0] - start
            fall_delay = down[0] - fall[0]
            # A stretch between two samples holds no sample of its own, so judge the levels
            # on whatever samples the low stretches have.
            high = extreme(t, vout, up[0], down[0], max)
            lows = [extreme(t, vout, start, up[0], min), extreme(t, vout, down[0], stop, min)]
            lows = [value for value in lows if value is not None]
            low = min(lows) if lows else None
            if (0 <= rise_delay <= period / 2 and 0 <= fall_delay <= period / 2
                    and high is not None and low is not None and high >= top and low <= bottom):
                cycle.update(good=True, up=up[0], down=down[0], fall=fall[0],
                             rise_delay=rise_delay, fall_delay=fall_delay,
                             duty=100.0 * (down[0] - up[0]) / period)
        cycles.append(cycle)
    if count is not None and len(cycles) < count:
        raise MeasureError(f"{len(cycles)} whole cycles to judge, {count} expected")
    if not cycles:
        raise MeasureError("no whole cycle to judge")
    return cycles


def worst_from_center(values, center):
    """The value farthest from center, keeping its sign; the first one wins a tie."""
    worst = values[0]
    for value in values[1:]:
        if abs(value - center) > abs(worst - center):
            worst = value
    return worst


# BENCH FIGURES

def clk_figures(table, vdd, fclk_mhz, skip=4, cycles=12):
    t = column(table, "time")
    vin = [p - n for p, n in zip(column(table, "v(inp)"), column(table, "v(inn)"))]
    vout = column(table, "v(clk_out)")
    period = 1e-6 / fclk_mhz
    judged = judge_cycles(t, vin, vout, vdd, period, skip, cycles)
    good = [cycle for cycle in judged if cycle["good"]]
    figures = {"bad_cycles": len(judged) - len(good)}
    figures["duty_pct"] = worst_from_center([cycle["duty"] for cycle in judged], 50.0)
    start, stop = judged[0]["start"], judged[-1]["stop"]
    supply = [a + b for a, b in zip(column(table, "iddio"), column(table, "idd"))]
    figures["supply_ma"] = 1e3 * average(t, supply, start, stop)
    figures["supply_io_ma"] = 1e3 * average(t, column(table, "iddio"), start, stop)
    figures["supply_core_ma"] = 1e3 * average(t, column(table, "idd"), start, stop)
    if good:
        figures["delay_ns"] = 1e9 * max(max(c["rise_delay"], c["fall_delay"]) for c in good)
        figures["delay_rise_ns"] = 1e9 * max(c["rise_delay"] for c in good)
        figures["delay_fall_ns"] = 1e9 * max(c["fall_delay"] for c in good)
        edges = []
        for cycle in good:
            for at, direction in ((cycle["up"], +1), (cycle["down"], -1)):
                edge = edge_time(t, vout, 0.2 * vdd, 0.8 * vdd, at, direction)
                if edge is None:
                    raise MeasureError(f"no 20-80 % edge around {at:.4g} s")
                edges.append(edge)
        figures["edge_ps"] = 1e12 * max(edges)
    if good and "va" in table and "vb" in table:
        merged = [a - b for a, b in zip(column(table, "va"), column(table, "vb"))]
        figures.update(merge_figures(t, vin, merged, good, period))
        figures.update(overshoot_figures(t, vin, {"a": column(table, "va"),
                                                  "b": column(table, "vb")}, good, period))
    return figures


def overshoot_figures(t, vin, waves, judged, period):
    """Peak of each stage output past the level it settles at, in percent of its settled swing,
    both edges, worst over the cycles given. The settled levels are taken where the input
    crosses next, just before the output leaves them."""
    falls = crossings(t, vin, 0.0, -1)

    def level(v, time):
        for i in range(1, len(t)):
            if t[i] >= time:
                share = (time - t[i - 1]) / (t[i] - t[i - 1])
                return v[i - 1] + share * (v[i] - v[i - 1])
        raise MeasureError("cycle ends after the run")

    figures = {}
    for name, v in waves.items():
        worst = 0.0
        for cycle in judged:
            fall = first_in(falls, cycle["start"], cycle["stop"])
            if not fall:
                raise MeasureError(f"no input fall in the cycle at {cycle['start']:.4g} s")
            first = (cycle["start"], fall[0])
            second = (fall[0], cycle["stop"])
            end_first, end_second = level(v, first[1]), level(v, second[1])
            swing = abs(end_first - end_second)
            if swing == 0:
                raise MeasureError(f"{name} does not swing in the cycle at {cycle['start']:.4g} s")
            if end_first > end_second:
                high, low = first, second
            else:
                high, low = second, first
            past_high = extreme(t, v, *high, max) - max(end_first, end_second)
            past_low = min(end_first, end_second) - extreme(t, v, *low, min)
            worst = max(worst, 100.0 * past_high / swing, 100.0 * past_low / swing)
        figures[f"overshoot_{name}_pct"] = worst
    figures["overshoot_pct"] = max(figures.values())
    return figures


def merge_figures(t, vin, merged, judged, period):
    """Time from each input crossing to the next crossing of A and B, both edges, over the
    cycles given (the good ones)."""
    rises = crossings(t, merged, 0.0, +1)
    falls = crossings(t, merged, 0.0, -1)
    input_falls = crossings(t, vin, 0.0, -1)
    rise_delays, fall_delays = [], []
    for cycle in judged:
        up = first_in(rises, cycle["start"], cycle["start"] + period / 2)
        fall = first_in(input_falls, cycle["start"], cycle["stop"])
        if not up or not fall:
            raise MeasureError(f"A and B do not cross in the cycle at {cycle['start']:.4g} s")
        down = first_in(falls, fall[0], fall[0] + period / 2)
        if not down:
            raise MeasureError(f"A and B do not cross after the input fall at {fall[0]:.4g} s")
        rise_delays.append(up[0] - cycle["start"])
        fall_delays.append(down[0] - fall[0])
    rise = 1e12 * max(rise_delays)
    fall = 1e12 * max(fall_delays)
    # The signed mean split is what a mismatch sample moves; its sigma is budgeted
    skew = 1e12 * (sum(rise_delays) / len(rise_delays) - sum(fall_delays) / len(fall_delays))
    return {"merge_ps": max(rise, fall), "merge_rise_ps": rise, "merge_fall_ps": fall,
            "merge_split_ps": abs(rise - fall), "merge_skew_ps": skew}


def ramp_figures(table, vdd):
    """Trip points of CLK_OUT in a differential ramp that goes up, then down."""
    t = column(table, "time")
    vin = [p - n for p, n in zip(column(table, "v(inp)"), column(table, "v(inn)"))]
    vout = column(table, "v(clk_out)")
    turn = t[max(range(len(vin)), key=lambda i: vin[i])]
    ups = [x for x in crossings(t, vout, vdd / 2, +1) if x <= turn]
    downs = [x for x in crossings(t, vout, vdd / 2, -1) if x > turn]
    if not ups or not downs:
        raise MeasureError("CLK_OUT does not trip both ways during the ramp")

    def at(time):
        for i in range(1, len(t)):
            if t[i] >= time:
                share = (time - t[i - 1]) / (t[i] - t[i - 1])
                return vin[i - 1] + share * (vin[i] - vin[i - 1])
        raise MeasureError("trip after the end of the run")

    trip_up, trip_down = at(ups[0]), at(downs[0])
    extra = len(crossings(t, vout, vdd / 2, +1)) + len(crossings(t, vout, vdd / 2, -1)) - 2
    return {"offset_mv": 1e3 * (trip_up + trip_down) / 2,
            "hysteresis_mv": 1e3 * (trip_up - trip_down),
            "trip_up_mv": 1e3 * trip_up, "trip_down_mv": 1e3 * trip_down,
            "extra_crossings": extra}


def startup_figures(table, vdd, fclk_mhz, start, skip=2, cycles=20):
    """Cycles of CLK_OUT after the supplies came up, judged from the third one."""
    t = column(table, "time")
    vin = [p - n for p, n in zip(column(table, "v(inp)"), column(table, "v(inn)"))]
    vout = column(table, "v(clk_out)")
    keep = [i for i, time in enumerate(t) if time >= start]
    if len(keep) < 2:
        raise MeasureError("the run ends before the input starts")
    t, vin, vout = [t[i] for i in keep], [vin[i] for i in keep], [vout[i] for i in keep]
    period = 1e-6 / fclk_mhz
    judged = judge_cycles(t, vin, vout, vdd, period, skip, cycles - skip)
    good = [cycle for cycle in judged if cycle["good"]]
    figures = {"bad_cycles": len(judged) - len(good)}
    if good:
        figures["delay_ns"] = 1e9 * max(max(c["rise_delay"], c["fall_delay"]) for c in good)
    return figures


def phase_margin(freq, real, imag):
    """Phase margin of one loop gain T, or None if |T| never reaches 1.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop sits
    near 0 degrees; every crossing of |T| = 1 is judged and the worst one kept.
    """
    gain = [complex(a, b) for a, b in zip(real, imag)]
    magnitude = [abs(value) for value in gain]
    if all(value >= 1 for value in magnitude):
        raise MeasureError("loop gain above 1 over the whole sweep")
    phase = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360.0 * round(step / 360.0)
        phase.append(phase[-1] + step)
    margins = []
    for i in range(1, len(freq)):
        a, b = magnitude[i - 1], magnitude[i]
        if (a - 1) * (b - 1) < 0 or b == 1:
            share = (math.log(a) / (math.log(a) - math.log(b))) if b != 1 else 1.0
            at = phase[i - 1] + share * (phase[i] - phase[i - 1])
            margin = 180.0 + at
            margin -= 360.0 * math.floor((margin + 180.0) / 360.0)
            crossing = freq[i - 1] * (freq[i] / freq[i - 1]) ** share
            margins.append((margin, crossing))
    if not margins:
        return None, None, 20 * math.log10(max(magnitude))
    margin, crossing = min(margins)
    return margin, crossing, 20 * math.log10(max(magnitude))


def loop_figures(tables):
    """Worst phase margin over the loops that cross 0 dB; 180 degrees if none does."""
    if not tables:
        raise MeasureError("no loop to judge")
    figures, margins = {}, []
    for name, table in sorted(tables.items()):
        freq = column(table, "frequency")
        margin, crossing, peak = phase_margin(freq, column(table, "re"), column(table, "im"))
        figures[f"peak_{name}_db"] = peak
        if margin is None:
            figures[f"margin_{name}_deg"] = 180.0
        else:
            figures[f"margin_{name}_deg"] = margin
            figures[f"crossover_{name}_mhz"] = crossing / 1e6
            margins.append(margin)
    figures["phase_margin_deg"] = min(margins) if margins else 180.0
    figures["crossing_loops"] = len(margins)
    return figures


def crossing_slopes(t, v, start, window):
    """Slope of v at each of its zero crossings after start, fitted by least squares over
    the samples within window either side. Returns (time, slope) pairs."""
    found = []
    for direction in (+1, -1):
        for at in crossings(t, v, 0.0, direction):
            if at < start:
                continue
            points = [(time, value) for time, value in zip(t, v) if abs(time - at) <= window]
            if len(points) < 3:
                raise MeasureError(f"fewer than three samples around the crossing at {at:.4g} s")
            mean_t = sum(p[0] for p in points) / len(points)
            mean_v = sum(p[1] for p in points) / len(points)
            spread = sum((p[0] - mean_t) ** 2 for p in points)
            slope = sum((p[0] - mean_t) * (p[1] - mean_v) for p in points) / spread
            found.append((at, slope))
    return sorted(found)


def at_frequency(freq, values, target):
    """values interpolated on a log frequency axis at target."""
    for i in range(1, len(freq)):
        if freq[i - 1] <= target <= freq[i]:
            share = math.log(target / freq[i - 1]) / math.log(freq[i] / freq[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise MeasureError(f"the sweep does not reach {target:.3g} Hz")


def noise_figures(spectrum, transient, settle, window=40e-12):
    """Additive jitter: the rms noise of A - B over the band divided by the slope of A - B at
    its zero crossings in a transient of the clock source, worst crossing."""
    freq = column(spectrum, "frequency")
    density = column(spectrum, "onoise")
    gain = column(spectrum, "gain")
    if gain[0] <= 0:
        raise MeasureError("no gain at the lowest frequency")
    power = 0.0
    for i in range(1, len(freq)):
        power += 0.5 * (density[i - 1] ** 2 + density[i] ** 2) * (freq[i] - freq[i - 1])
    sigma_out = math.sqrt(power)
    referred = [d / g for d, g in zip(density, gain)]

    t = column(transient, "time")
    merged = crossing_slopes(t, column(transient, "vab"), settle, window)
    pins = crossing_slopes(t, column(transient, "vpin"), settle, window)
    rising = [slope for _, slope in merged if slope > 0]
    falling = [slope for _, slope in merged if slope < 0]
    if not rising or not falling or not pins:
        raise MeasureError("A - B or the pins do not cross both ways after the settling time")
    least = min(abs(slope) for _, slope in merged)
    pin_slope = sum(abs(slope) for _, slope in pins) / len(pins)
    return {"jitter_ps": 1e12 * sigma_out / least,
            "jitter_rise_ps": 1e12 * sigma_out / min(rising),
            "jitter_fall_ps": 1e12 * sigma_out / min(-slope for slope in falling),
            "slope_mv_per_ps": least * 1e3 * 1e-12,
            "slope_gain": least / pin_slope,
            "jitter_dc_gain_ps": 1e12 * sigma_out / gain[0] / pin_slope,
            "noise_out_mv": 1e3 * sigma_out,
            "noise_in_uv": 1e6 * sigma_out / gain[0],
            "density_in_nv": 1e9 * at_frequency(freq, referred, 100e6),
            "gain_db": 20 * math.log10(gain[0]),
            "peak_db": 20 * math.log10(max(gain) / gain[0])}


def sine_peaks(t, v, frequency):
    """Times of the positive peaks of the sine of known frequency that best fits v.

    The fit is linear in sin, cos and an offset, weighted by the time step, so noise on v
    does not move the peaks by more than a small fraction of the period.
    """
    omega = 2 * math.pi * frequency
    rows = [[0.0] * 4 for _ in range(3)]
    for i in range(1, len(t)):
        weight = t[i] - t[i - 1]
        basis = (math.sin(omega * t[i]), math.cos(omega * t[i]), 1.0)
        for r in range(3):
            for c in range(3):
                rows[r][c] += weight * basis[r] * basis[c]
            rows[r][3] += weight * basis[r] * v[i]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda r: abs(rows[r][pivot]))
        rows[pivot], rows[best] = rows[best], rows[pivot]
        if abs(rows[pivot][pivot]) < 1e-30:
            raise MeasureError("the run is too short to fit the input sine")
        for r in range(3):
            if r != pivot:
                share = rows[r][pivot] / rows[pivot][pivot]
                rows[r] = [a - share * b for a, b in zip(rows[r], rows[pivot])]
    a, b = rows[0][3] / rows[0][0], rows[1][3] / rows[1][1]
    if math.hypot(a, b) == 0:
        raise MeasureError("no sine at the input")
    phase = math.atan2(b, a)
    first = (math.pi / 2 - phase) / omega
    period = 1 / frequency
    first -= period * math.floor((first - t[0]) / period)
    peaks = []
    while first <= t[-1]:
        peaks.append(first)
        first += period
    return peaks


def chatter_figures(table, vdd, frequency, skip=1):
    """Output pulses in each input cycle of a slow noisy sine. A cycle runs from one fitted
    peak of the input to the next, so it holds one falling and one rising input crossing
    and, in a clean receiver, exactly one CLK_OUT pulse."""
    t = column(table, "time")
    vin = [p - n for p, n in zip(column(table, "v(inp)"), column(table, "v(inn)"))]
    vout = column(table, "v(clk_out)")
    peaks = sine_peaks(t, vin, frequency)
    windows = list(zip(peaks, peaks[1:]))[skip:]
    if not windows:
        raise MeasureError(f"{len(peaks) - 1} whole input cycles, {skip} are skipped")
    ups = crossings(t, vout, vdd / 2, +1)
    downs = crossings(t, vout, vdd / 2, -1)
    counts = []
    for start, stop in windows:
        up = len(first_in(ups, start, stop))
        down = len(first_in(downs, start, stop))
        counts.append((up, down))
    return {"bad_cycles": sum(1 for up, down in counts if up != 1 or down != 1),
            "pulses_max": max(max(up, down) for up, down in counts),
            "pulses_min": min(min(up, down) for up, down in counts),
            "cycles": len(counts)}


# COMMAND LINE

def environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {value!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["clk", "sine", "chatter", "ramp", "startup", "loop",
                                          "noise"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--fclk-mhz", type=float)
    parser.add_argument("--start-ns", type=float, default=2000.0)
    parser.add_argument("--settle-ns", type=float, default=11.0)
    parser.add_argument("--skip", type=int, default=1)
    parser.add_argument("--judged", type=int)
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else environment("SIGNOFF_VDD")
        if args.bench == "clk":
            fclk = args.fclk_mhz if args.fclk_mhz is not None else environment("SIGNOFF_FCLK_MHZ")
            figures = clk_figures(load_table(os.path.join(args.dir, "clk.txt")), vdd, fclk)
        elif args.bench == "sine":
            fclk = args.fclk_mhz if args.fclk_mhz is not None else environment("SIGNOFF_FSINE_MHZ")
            judged = args.judged if args.judged is not None else int(environment("SIGNOFF_JUDGED", 4))
            figures = clk_figures(load_table(os.path.join(args.dir, "sine.txt")), vdd, fclk,
                                  skip=2, cycles=judged)
        elif args.bench == "chatter":
            fclk = args.fclk_mhz if args.fclk_mhz is not None else 10.0
            figures = chatter_figures(load_table(os.path.join(args.dir, "chatter.txt")), vdd,
                                      fclk * 1e6, args.skip)
        elif args.bench == "ramp":
            figures = ramp_figures(load_table(os.path.join(args.dir, "ramp.txt")), vdd)
        elif args.bench == "startup":
            fclk = args.fclk_mhz if args.fclk_mhz is not None else 100.0
            figures = startup_figures(load_table(os.path.join(args.dir, "startup.txt")), vdd,
                                      fclk, args.start_ns * 1e-9)
        elif args.bench == "loop":
            names = sorted(name for name in os.listdir(args.dir)
                           if name.startswith("loop_") and name.endswith(".txt"))
            tables = {name[5:-4]: load_table(os.path.join(args.dir, name)) for name in names}
            figures = loop_figures(tables)
        else:
            figures = noise_figures(load_table(os.path.join(args.dir, "noise.txt")),
                                    load_table(os.path.join(args.dir, "slope.txt")),
                                    args.settle_ns * 1e-9)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
