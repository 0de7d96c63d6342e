#!/usr/bin/env python3
"""Fits drico_model's parameters from block runs at one corner and compares it with the whole receiver."""

import argparse
import glob
import itertools
import math
import os
import subprocess
import sys
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
from measure import MeasureError, crossings, load_table  # noqa: E402

# FIT CONDITIONS
# Amplitudes are peak-to-peak differential at the pins; the rows judge 100 mVppd at cmpos 0, 0.5
# and 1, so none of these points is one of theirs. cmpos 0.45 and 0.55 hold the mid-range level
# between the handover bumps, which the lending block raises above the ends.
AMPLITUDES_V = (0.06, 0.2)
CM_FRACTIONS = (0.15, 0.35, 0.45, 0.55, 0.65, 0.85)
SLOPE_POINT = (0.2, 0.35)        # amplitude and cmpos of the supply and temperature points
HANDOVER_WIDTH_V = 0.08
# Knees of the supply terms. With each share fitted at both ends of its range, these knees give
# the least error in the middle over the block grid of doc/notes/model-supply-terms.md, and any
# knee from 1.7 to 1.9 V and 0.65 to 0.75 V comes within 0.4% of the best.
VDDIO_KNEE_V = 1.75
VDD_KNEE_V = 0.70
INPUT_MIN_MV = 50.0
VDDIO_RANGE = (2.5, 3.6)
VDD_RANGE = (1.08, 1.32)
TEMP_RANGE = (-40.0, 105.0)

PERIOD = 10e-9
START = 1e-9
RAMP = 200e-12 / 0.6
TSTOP = 13.2e-9
JUDGED = {+1: 0, -1: 1}          # the pins start high, so the first fall only wakes the circuit

MODEL_SOURCES = ("model/drico.sv", "model/replay_tb.sv")
LIMITS = "signoff/drico.limits.toml"


class FitError(Exception):
    pass


def vcm_of(cm_fraction, vddio):
    return 0.3 + cm_fraction * (vddio - 0.6)


def far_end(value, low, high):
    """The end of [low, high] farther from value, the lower one where both are as far."""
    return low if value - low >= high - value - 1e-9 else high


# DECKS

def spiceinit(folder, pdk_root):
    models = sorted(glob.glob(os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not models:
        raise FitError(f"no OSDI models under {pdk_root}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("".join(f"osdi {path}\n" for path in models))


def deck_head(title, header, netlist, pdk_root):
    stdcells = os.path.join(pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return [title, f".include {header}", f".include {netlist}", f".include {stdcells}", ""]


def source_lines(suffix, vcm, amplitude):
    """Trapezoid at the pins' source, 50 ohm a side, so that 100 ohm across the pins halves it.

    The source starts high and falls at START, then rises half a period later.
    """
    half = amplitude / 2
    pulse = f"{START:g} {RAMP:g} {RAMP:g} {PERIOD / 2 - RAMP:g} {PERIOD:g}"
    return [
        f"vsrcp{suffix} srcp{suffix} 0 pulse({vcm + half:.6f} {vcm - half:.6f} {pulse})",
        f"vsrcn{suffix} srcn{suffix} 0 pulse({vcm - half:.6f} {vcm + half:.6f} {pulse})",
        f"rsrcp{suffix} srcp{suffix} inp{suffix} 50",
        f"rsrcn{suffix} srcn{suffix} inn{suffix} 50",
    ]


def block_points(vddio, vdd):
    """The fit grid, then one point each with VDDIO and VDD at the far end of their ranges."""
    points = []
    for amplitude in AMPLITUDES_V:
        for fraction in CM_FRACTIONS:
            points.append({"amplitude": amplitude, "cm_fraction": fraction, "vddio": vddio, "vdd": vdd})
    amplitude, fraction = SLOPE_POINT
    points.append({"amplitude": amplitude, "cm_fraction": fraction, "vdd": vdd,
                   "vddio": far_end(vddio, *VDDIO_RANGE)})
    points.append({"amplitude": amplitude, "cm_fraction": fraction, "vddio": vddio,
                   "vdd": far_end(vdd, *VDD_RANGE)})
    return points


def block_deck(point, output, header, netlist, pdk_root, temp=None):
    """drico_core into drico_lsdrv and one clock buffer at one fit point.

    Each point is a deck of its own, because ngspice takes several times longer on one deck
    that holds every point than on the points one by one.
    """
    lines = deck_head("DRICO model fit: core and level shifter at one point", header, netlist, pdk_root)
    if temp is not None:
        lines += [f".temp {temp:g}", ""]
    lines += [f"vvddio vddio 0 {point['vddio']:g}", f"vvdd vdd 0 {point['vdd']:g}"]
    lines += source_lines("", vcm_of(point["cm_fraction"], point["vddio"]), point["amplitude"])
    lines += [
        "rterm inp inn 100",
        "xcore inp inn y yb vddio 0 nba nba pba pba nbb nbb pbb pbb drico_core",
        "xlsdrv y yb clk vdd 0 drico_lsdrv",
        "cy y 0 10f", "cyb yb 0 10f", "cclk clk 0 10f",
        "xload load clk vdd 0 sg13g2_buf_16",
        "cload load 0 200f", "",
    ]
    probes = ["v(inp)", "v(inn)", "v(xcore.a)", "v(xcore.b)", "v(y)", "v(yb)", "v(clk)"]
    lines += control_lines(probes, output)
    return "\n".join(lines) + "\n"


def whole_deck(vddio, vdd, cm_fraction, header, netlist, pdk_root, temp=None, output="whole.txt"):
    """The receiver as in the clk bench: drico_term, the core and drico_lsdrv with their wire loads."""
    lines = deck_head("DRICO model check: whole receiver", header, netlist, pdk_root)
    lines += [f".include {os.path.join(ROOT, 'spice/drico.spice')}", ""]
    if temp is not None:
        lines += [f".temp {temp:g}", ""]
    lines += [f"vvddio vddio 0 {vddio:g}", f"vvdd vdd 0 {vdd:g}", f"vvddload vddload 0 {vdd:g}",
              f"vterm_en term_en 0 {vddio:g}", "vacc_en acc_en 0 0"]
    lines += source_lines("", vcm_of(cm_fraction, vddio), 0.1)
    lines += ["xdut inp inn term_en acc_en clk_out vddio vdd 0 drico",
              "xload load clk_out vddload 0 sg13g2_buf_16", "cload load 0 200f", ""]
    lines += control_lines(["v(inp)", "v(inn)", "v(clk_out)"], output)
    return "\n".join(lines) + "\n"


def control_lines(probes, output):
    return [
        ".save " + " ".join(probes),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {TSTOP:g} 0 20p",
        f"wrdata {output} " + " ".join(probes),
        ".endc",
        ".end",
    ]


def run_ngspice(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as log:
        text = log.read()
    if result.returncode != 0 or "simulation interrupted" in text.lower() or "error" in text.lower():
        raise FitError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")


# MEASUREMENT

def input_crossings(t, vd, judged=JUDGED):
    """Time and slope (V/s) of the judged rising and falling zero crossings of vd.

    judged maps +1 and -1 to the index of the rising and falling crossing.
    """
    found = {}
    for direction in (+1, -1):
        index = judged[direction]
        times = crossings(t, vd, 0.0, direction)
        if len(times) <= index:
            raise MeasureError(f"{len(times)} {'rising' if direction > 0 else 'falling'} input crossings")
        when = times[index]
        k = next(i for i in range(1, len(t)) if t[i] >= when)
        slope = abs(vd[k] - vd[k - 1]) / (t[k] - t[k - 1])
        if slope <= 0:
            raise MeasureError("flat input at its crossing")
        found[direction] = (when, slope)
    return found


def next_crossing(t, v, level, direction, after):
    later = [time for time in crossings(t, v, level, direction) if time > after]
    if not later:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g} V after "
                           f"{after * 1e9:.3f} ns")
    return later[0]


def swing_middle(t, v, start):
    values = [value for time, value in zip(t, v) if time >= start]
    if not values:
        raise MeasureError("no samples in the judged cycle")
    return 0.5 * (max(values) + min(values))


def point_delays(t, inp, inn, a, b, y, yb, clk, vddio, vdd, judged=JUDGED):
    """Block delays of one point for the rising (+1) and falling (-1) input edge, in seconds."""
    vd = [p - n for p, n in zip(inp, inn)]
    dy = [p - n for p, n in zip(y, yb)]
    edges = input_crossings(t, vd, judged)
    delays = {}
    # The stage outputs are clamped about the combiner's trip, which need not be VDDIO/2, so each
    # is timed at the middle of its own swing over the judged cycle
    start = min(when for when, _ in edges.values()) - PERIOD / 4
    a_mid, b_mid = swing_middle(t, a, start), swing_middle(t, b, start)
    for direction, (when, slope) in edges.items():
        # Stage A follows the pins and stage B is swapped, so on a rising input A rises and B falls
        a_cross = next_crossing(t, a, a_mid, direction, when)
        b_cross = next_crossing(t, b, b_mid, -direction, when)
        y_cross = next_crossing(t, dy, 0.0, direction, when)
        clk_cross = next_crossing(t, clk, vdd / 2, direction, when)
        delays[direction] = {
            "slope": slope,
            "stage_a": a_cross - when,
            "stage_b": b_cross - when,
            "core": y_cross - when,
            "lsdrv": clk_cross - y_cross,
            "total": clk_cross - when,
        }
    return delays


def block_measurement(path, point):
    table = load_table(path)
    t = table[next(iter(table))]

    def col(name):
        key = f"v({name})"
        if key not in table:
            raise MeasureError(f"{path}: column {key} missing")
        return table[key]

    delays = point_delays(t, col("inp"), col("inn"), col("xcore.a"), col("xcore.b"),
                          col("y"), col("yb"), col("clk"), point["vddio"], point["vdd"])
    return dict(point, delays=delays)


def run_points(folder, prefix, points, header, netlist, pdk_root, temp=None):
    results = []
    for index, point in enumerate(points):
        name = f"{prefix}{index}"
        run_ngspice(folder, name, block_deck(point, name + ".txt", header, netlist, pdk_root, temp))
        results.append(block_measurement(os.path.join(folder, name + ".txt"), point))
    return results


# MODEL EQUATIONS
# These are the equations of model/drico.sv, in seconds and volts.

def supply_scale(share, supply, fit, knee):
    return 1.0 - share + share * (fit - knee) / (supply - knee)


def pair_weight(margin, width=HANDOVER_WIDTH_V):
    return 1.0 / (1.0 + numpy.exp(-numpy.asarray(margin) / width))


def overdrive_v(cm, vddio, params):
    weight_n = pair_weight(cm - params["cm_n_on_v"], params["handover_width_v"])
    weight_p = pair_weight(vddio - cm - params["headroom_p_v"], params["handover_width_v"])
    return 1e-3 / (weight_n / params["overdrive_n_mv"] + weight_p / params["overdrive_p_mv"])


def core_delay_s(rising, slope, cm, vddio, temp, params):
    merge = params["merge_rise_ns"] if rising else params["merge_fall_ns"]
    core = 1e-9 * (0.5 * (params["stage_rise_ns"] + params["stage_fall_ns"]) + merge)
    core = core + overdrive_v(cm, vddio, params) / slope
    thermal = 1.0 + params["k_temp_per_k"] * (temp - params["temp_fit"])
    return core * supply_scale(params["share_vddio"], vddio, params["vddio_fit"], params["vddio_knee_v"]) * thermal


def total_delay_s(rising, slope, cm, vddio, vdd, temp, params):
    lsdrv = 1e-9 * (params["lsdrv_rise_ns"] if rising else params["lsdrv_fall_ns"])
    thermal = 1.0 + params["k_temp_per_k"] * (temp - params["temp_fit"])
    lsdrv = lsdrv * supply_scale(params["share_vdd"], vdd, params["vdd_fit"], params["vdd_knee_v"]) * thermal
    return core_delay_s(rising, slope, cm, vddio, temp, params) + lsdrv


# FIT

def fit_handover(samples, stage_mean_s):
    """Least squares for the merge delays, the two pairs' overdrives and the handover points.

    samples: (rising, slope V/s, cm V, vddio V, core delay s). The handover points are searched
    on a grid; for each, the overdrives are found by Gauss-Newton from a fixed start and the
    merge delays then follow linearly.
    """
    rising = numpy.array([s[0] for s in samples], dtype=bool)
    slope = numpy.array([s[1] for s in samples])
    cm = numpy.array([s[2] for s in samples])
    vddio = numpy.array([s[3] for s in samples])
    core = numpy.array([s[4] for s in samples]) - stage_mean_s
    if not rising.any() or rising.all():
        raise FitError("the fit needs both edges")

    def solve(cm_n_on, headroom_p):
        weight_n = pair_weight(cm - cm_n_on)
        weight_p = pair_weight(vddio - cm - headroom_p)
        # core = merge_edge + 1 / ((weight_n g_n + weight_p g_p) slope), g in 1/V
        g = numpy.array([50.0, 50.0])
        for _ in range(30):
            conductance = weight_n * g[0] + weight_p * g[1]
            if numpy.any(conductance <= 0):
                return None
            term = 1.0 / (conductance * slope)
            merge = numpy.array([numpy.mean((core - term)[rising]), numpy.mean((core - term)[~rising])])
            residual = core - term - numpy.where(rising, merge[0], merge[1])
            jacobian = numpy.stack([-weight_n * term / conductance, -weight_p * term / conductance], axis=1)
            jacobian = jacobian - numpy.where(rising[:, None], jacobian[rising].mean(axis=0),
                                              jacobian[~rising].mean(axis=0))
            step, *_ = numpy.linalg.lstsq(jacobian, residual, rcond=None)
            g = numpy.clip(g + step, 1.0, 1e4)
        conductance = weight_n * g[0] + weight_p * g[1]
        term = 1.0 / (conductance * slope)
        merge = numpy.array([numpy.mean((core - term)[rising]), numpy.mean((core - term)[~rising])])
        residual = core - term - numpy.where(rising, merge[0], merge[1])
        return float(numpy.sqrt(numpy.mean(residual ** 2))), g, merge

    best = None
    for cm_n_on in numpy.arange(0.2, 1.61, 0.05):
        for headroom_p in numpy.arange(0.2, 1.61, 0.05):
            found = solve(cm_n_on, headroom_p)
            if found and (best is None or found[0] < best[0]):
                best = (found[0], cm_n_on, headroom_p, found[1], found[2])
    if best is None or not math.isfinite(best[0]):
        raise FitError("no handover fit converged")
    rms, cm_n_on, headroom_p, g, merge = best
    return {
        "merge_rise_ns": merge[0] * 1e9,
        "merge_fall_ns": merge[1] * 1e9,
        "overdrive_n_mv": 1e3 / g[0],
        "overdrive_p_mv": 1e3 / g[1],
        "cm_n_on_v": round(float(cm_n_on), 3),
        "headroom_p_v": round(float(headroom_p), 3),
    }, rms


def fit_params(results, thermal_results, vddio, vdd, temp, temp_step):
    """Parameters from the grid, the VDDIO and VDD points and the temperature point."""
    grid, io_point, core_point = results[:-2], results[-2], results[-1]
    params = {"vddio_fit": vddio, "vdd_fit": vdd, "temp_fit": temp, "handover_width_v": HANDOVER_WIDTH_V,
              "vddio_knee_v": VDDIO_KNEE_V, "vdd_knee_v": VDD_KNEE_V}

    def mean(values):
        return sum(values) / len(values)

    rise = [r["delays"][+1] for r in grid]
    fall = [r["delays"][-1] for r in grid]
    params["stage_rise_ns"] = 1e9 * mean([d["stage_a"] for d in rise] + [d["stage_b"] for d in fall])
    params["stage_fall_ns"] = 1e9 * mean([d["stage_a"] for d in fall] + [d["stage_b"] for d in rise])
    params["lsdrv_rise_ns"] = 1e9 * mean([d["lsdrv"] for d in rise])
    params["lsdrv_fall_ns"] = 1e9 * mean([d["lsdrv"] for d in fall])

    samples = []
    for r in grid:
        cm = vcm_of(r["cm_fraction"], r["vddio"])
        for direction in (+1, -1):
            d = r["delays"][direction]
            samples.append((direction > 0, d["slope"], cm, r["vddio"], d["core"]))
    stage_mean = 0.5e-9 * (params["stage_rise_ns"] + params["stage_fall_ns"])
    handover, rms = fit_handover(samples, stage_mean)
    params.update(handover)
    params.update({"share_vddio": 0.0, "share_vdd": 0.0, "k_temp_per_k": 0.0})

    # Supply and temperature terms
    # Each moved run is taken against the grid's run of the same point at the fit conditions,
    # so that the fit's residual at that point does not enter the terms.
    reference = next(r for r in grid if (r["amplitude"], r["cm_fraction"]) == SLOPE_POINT)

    def ratio(result, part):
        cm = vcm_of(result["cm_fraction"], result["vddio"])
        measured, modelled = 0.0, 0.0
        for direction in (+1, -1):
            d = result["delays"][direction]
            measured += d[part]
            if part == "core":
                modelled += core_delay_s(direction > 0, d["slope"], cm, result["vddio"], temp, params)
            else:
                modelled += 1e-9 * params["lsdrv_rise_ns" if direction > 0 else "lsdrv_fall_ns"]
        return measured / modelled

    def share(moved_result, part, moved, fit, knee):
        change = ratio(moved_result, part) / ratio(reference, part)
        return (1.0 - change) / (1.0 - (fit - knee) / (moved - knee))

    params["share_vddio"] = share(io_point, "core", io_point["vddio"], vddio, VDDIO_KNEE_V)
    params["share_vdd"] = share(core_point, "lsdrv", core_point["vdd"], vdd, VDD_KNEE_V)

    far = thermal_results[0]
    measured = sum(far["delays"][e]["total"] for e in (+1, -1))
    base = sum(reference["delays"][e]["total"] for e in (+1, -1))
    params["k_temp_per_k"] = (measured / base - 1.0) / temp_step

    params.update({"input_min_mv": INPUT_MIN_MV, "vddio_min_v": VDDIO_RANGE[0], "vdd_min_v": VDD_RANGE[0]})
    return params, {"fit_rms_ps": rms * 1e12}


PARAM_ORDER = ("vddio_fit", "vdd_fit", "temp_fit", "stage_rise_ns", "stage_fall_ns", "merge_rise_ns",
               "merge_fall_ns", "lsdrv_rise_ns", "lsdrv_fall_ns", "overdrive_n_mv", "overdrive_p_mv",
               "cm_n_on_v", "headroom_p_v", "handover_width_v", "share_vddio", "vddio_knee_v", "share_vdd",
               "vdd_knee_v", "k_temp_per_k", "input_min_mv", "vddio_min_v", "vdd_min_v")


def write_params(path, params, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for name in PARAM_ORDER:
            value = params[name]
            if not math.isfinite(value):
                raise FitError(f"parameter {name} is not finite")
            handle.write(f"{name} {value:.6g}\n")


def read_params(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2:
                raise FitError(f"{path}:{number}: expected a name and a value")
            params[fields[0]] = float(fields[1])
    missing = [name for name in PARAM_ORDER if name not in params]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return params


# CHECK AGAINST THE WHOLE RECEIVER

def write_wave(path, t, inp, inn):
    with open(path, "w") as handle:
        for time, p, n in zip(t, inp, inn):
            handle.write(f"{time * 1e9:.6f} {p:.7f} {n:.7f}\n")


def run_model(folder, params_path, wave_path, vddio, vdd, temp, edges_name="model_edges.txt"):
    binary = os.path.join(folder, "replay.vvp")
    if not os.path.exists(binary):
        sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise FitError("iverilog failed: " + compiled.stderr.strip())
    edges_path = os.path.join(folder, edges_name)
    ran = subprocess.run(["vvp", "-n", binary, f"+drico_params={params_path}", f"+wave={wave_path}",
                          f"+edges={edges_path}", f"+vddio={vddio}", f"+vdd={vdd}", f"+temp={temp}"],
                         capture_output=True, text=True, timeout=300)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise FitError("model run failed: " + (ran.stdout + ran.stderr).strip())
    return read_edges(edges_path)


def read_edges(path):
    """CLK_OUT edges that the replay bench logged: (time in s, new level)."""
    edges = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2 or fields[1] not in ("0", "1", "x"):
                raise FitError(f"{path}:{number}: cannot read edge")
            edges.append((float(fields[0]) * 1e-9, fields[1]))
    return edges


def model_edge_delays(t, vd, edges, judged=JUDGED):
    """Delay of the model's CLK_OUT edge after the judged rising and falling pin crossing."""
    delays = {}
    for direction, level in ((+1, "1"), (-1, "0")):
        index = judged[direction]
        times = crossings(t, vd, 0.0, direction)
        if len(times) <= index:
            raise MeasureError("too few input crossings for the model check")
        when = times[index]
        later = [time for time, value in edges if value == level and time > when]
        if not later:
            raise MeasureError(f"the model made no {'rising' if direction > 0 else 'falling'} edge after "
                               f"{when * 1e9:.3f} ns")
        delays[direction] = later[0] - when
    return delays


def delay_error_pct(model, circuit):
    """Worse edge of |model - circuit| / circuit, in percent."""
    return max(100.0 * abs(model[e] - circuit[e]) / circuit[e] for e in (+1, -1))


# CROSSINGS OF THE RANGES

def read_corners(path):
    """(name, process, temperature) of each corner in a limits file."""
    with open(path, "rb") as handle:
        try:
            corners = tomllib.load(handle).get("corner", [])
        except tomllib.TOMLDecodeError as error:
            raise FitError(f"{path}: {error}")
    if not corners:
        raise FitError(f"{path}: no corners")
    try:
        return [(c["name"], c["process"], float(c["temp"])) for c in corners]
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"{path}: corner without name, process or temperature ({error})")


def served_temperatures(corner, corners):
    """Ends of the temperature range for which this corner's parameters are the ones to take.

    At each end a user takes the file of the same process whose fit temperature lies nearest.
    """
    own = [c for c in corners if c[0] == corner]
    if len(own) != 1:
        raise FitError(f"corner {corner} is not in the limits file once")
    process = own[0][1]
    served = []
    for end in TEMP_RANGE:
        nearest = min((c for c in corners if c[1] == process), key=lambda c: (abs(c[2] - end), c[0]))
        if nearest[0] == corner:
            served.append(end)
    return served


def crossing_points(temperatures, vddio, vdd, temp):
    """Each temperature end with each supply end, less the fit point itself."""
    points = []
    for end, io, core in itertools.product(temperatures, VDDIO_RANGE, VDD_RANGE):
        if (end, io, core) != (temp, vddio, vdd):
            points.append({"temp": end, "vddio": io, "vdd": core})
    return points


def check_whole(folder, name, params_path, header, netlist, pdk_root, vddio, vdd, temp, cm_fraction,
                moved_temp=None):
    """Whole receiver and model at one condition: circuit and model delay of each edge, in s."""
    run_ngspice(folder, name, whole_deck(vddio, vdd, cm_fraction, header, netlist, pdk_root, moved_temp,
                                         name + ".txt"))
    table = load_table(os.path.join(folder, name + ".txt"))
    t = table[next(iter(table))]
    inp, inn, clk = table["v(inp)"], table["v(inn)"], table["v(clk_out)"]
    vd = [p - n for p, n in zip(inp, inn)]
    circuit = {}
    for direction, (when, _) in input_crossings(t, vd).items():
        circuit[direction] = next_crossing(t, clk, vdd / 2, direction, when) - when
    wave_path = os.path.join(folder, name + "_pins.txt")
    write_wave(wave_path, t, inp, inn)
    edges = run_model(folder, params_path, wave_path, vddio, vdd, temp, name + "_edges.txt")
    return circuit, model_edge_delays(t, vd, edges)


def signed_error_pct(model, circuit):
    """The worse edge's (model - circuit) / circuit, in percent, with its sign."""
    return max((100.0 * (model[e] - circuit[e]) / circuit[e] for e in (+1, -1)), key=abs)


def format_crossings(rows, corner, cm_fraction):
    lines = [f"# model against the whole receiver at the crossings served by corner {corner}, cmpos "
             f"{cm_fraction:g}, written by model/fit.py",
             "temp_c vddio_v vdd_v circuit_rise_ns circuit_fall_ns model_rise_ns model_fall_ns error_pct"]
    for point, circuit, model in rows:
        lines.append(f"{point['temp']:.0f} {point['vddio']:.2f} {point['vdd']:.2f} "
                     f"{1e9 * circuit[+1]:.4f} {1e9 * circuit[-1]:.4f} {1e9 * model[+1]:.4f} {1e9 * model[-1]:.4f} "
                     f"{signed_error_pct(model, circuit):+.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="fit and print the fit figures, no check")
    parser.add_argument("--params-out", help="copy the fitted parameters here")
    args = parser.parse_args(argv)

    def env(name):
        value = os.environ.get(name)
        if value is None or value == "":
            raise FitError(f"{name} is not set")
        return value

    folder = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vddio, vdd, temp = float(env("SIGNOFF_VDDIO")), float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit(folder, pdk_root)

    # BLOCK RUNS
    results = run_points(folder, "block", block_points(vddio, vdd), header, netlist, pdk_root)
    temp_step = far_end(temp, *TEMP_RANGE) - temp
    amplitude, fraction = SLOPE_POINT
    thermal_point = {"amplitude": amplitude, "cm_fraction": fraction, "vddio": vddio, "vdd": vdd}
    thermal = run_points(folder, "thermal", [thermal_point], header, netlist, pdk_root, temp + temp_step)

    # FIT
    params, figures = fit_params(results, thermal, vddio, vdd, temp, temp_step)
    params_path = os.path.join(folder, "drico_model.params")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    note = f"generated by model/fit.py from block runs at corner {corner}; do not edit"
    write_params(params_path, params, note)
    if args.params_out:
        write_params(args.params_out, params, note)
    print(f"fit_rms_ps = {figures['fit_rms_ps']:.4g}")
    print(f"stage_rise_ns = {params['stage_rise_ns']:.4g}")
    print(f"stage_fall_ns = {params['stage_fall_ns']:.4g}")
    import sweep
    print(f"range_delay_ns = {sweep.range_delay_ns(folder, params_path, vddio, vdd, temp):.4g}")
    if args.fit_only:
        return 0

    # WHOLE RECEIVER AND MODEL
    cm_fraction = float(env("SIGNOFF_CMPOS"))
    circuit, model = check_whole(folder, "whole", params_path, header, netlist, pdk_root, vddio, vdd, temp,
                                 cm_fraction)
    print(f"circuit_delay_ns = {1e9 * max(circuit.values()):.4g}")
    print(f"model_delay_ns = {1e9 * max(model.values()):.4g}")
    print(f"delay_error_pct = {delay_error_pct(model, circuit):.4g}")

    # CROSSINGS SERVED BY THIS CORNER'S PARAMETERS
    # The run's own header sets the process and corner models; each crossing moves the supplies
    # and the temperature and keeps the parameters fitted above.
    served = served_temperatures(env("SIGNOFF_CORNER"), read_corners(os.path.join(ROOT, LIMITS)))
    points = crossing_points(served, vddio, vdd, temp)
    if not points:
        raise FitError(f"corner {corner} serves no crossing of the ranges")
    rows = []
    for index, point in enumerate(points):
        rows.append((point,) + check_whole(folder, f"crossing{index}", params_path, header, netlist, pdk_root,
                                           point["vddio"], point["vdd"], point["temp"], cm_fraction,
                                           point["temp"]))
    with open(os.path.join(folder, "crossings.txt"), "w") as handle:
        handle.write(format_crossings(rows, corner, cm_fraction))
    print(f"crossing_error_pct = {max(delay_error_pct(m, c) for _, c, m in rows):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, MeasureError, OSError, subprocess.SubprocessError, StopIteration) as error:
        print(f"model/fit.py: {error}", file=sys.stderr)
        sys.exit(1)
