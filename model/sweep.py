#!/usr/bin/env python3
"""Runs the drico model over a grid of input amplitude, common mode, supplies and temperature."""

import argparse
import itertools
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

PERIOD_NS = 10.0
RAMP_NS = 0.2 / 0.6              # 0 to 100 % of a 200 ps 20-80 % edge
SAMPLE_NS = 0.01
FIRST_NS = 5.0

GRID = {
    "vddio": (2.5, 3.3, 3.6),
    "vdd": (1.08, 1.2, 1.32),
    "temp": (-40.0, 27.0, 105.0),
    "amplitude": (0.04, 0.06, 0.1, 0.2),
    "cm_fraction": (0.0, 0.25, 0.5, 0.75, 1.0),
}


# WAVES

def write_cycles(path, cycles):
    """One clock cycle for each (amplitude, vcm): pins low, a linear rise, high, a linear fall.

    Returns the rising and falling zero crossings of each cycle, in ns.
    """
    count = int(round(RAMP_NS / SAMPLE_NS))
    crossings = []
    with open(path, "w") as handle:
        amplitude, vcm = cycles[0]
        handle.write(f"0 {vcm - amplitude / 4:.6f} {vcm + amplitude / 4:.6f}\n")
        for index, (amplitude, vcm) in enumerate(cycles):
            start = FIRST_NS + index * PERIOD_NS
            handle.write(f"{start - 1.0:.4f} {vcm - amplitude / 4:.6f} {vcm + amplitude / 4:.6f}\n")
            for begin, sign in ((start, +1), (start + PERIOD_NS / 2, -1)):
                for i in range(count + 1):
                    vd = sign * amplitude / 2 * (2 * i / count - 1)
                    handle.write(f"{begin + RAMP_NS * i / count:.4f} {vcm + vd / 2:.6f} {vcm - vd / 2:.6f}\n")
            crossings.append((start + RAMP_NS / 2, start + PERIOD_NS / 2 + RAMP_NS / 2))
    return crossings


# CYCLE FIGURES

def cycle_figures(edges, crossings):
    """Rising and falling delay (ns) and duty (%) of each cycle, or a status where there is none.

    edges: (time in s, level) from the replay bench, where a repeated level is no edge. A cycle whose edges do not come, one of
    each and in order, before the next input crossing is 'held'; one that ends unknown is
    'unknown'.
    """
    times = []
    for time, level in edges:
        if not times or times[-1][1] != level:
            times.append((time * 1e9, level))
    results = []
    for index, (rise_at, fall_at) in enumerate(crossings):
        next_rise = crossings[index + 1][0] if index + 1 < len(crossings) else float("inf")
        inside = [(time, level) for time, level in times if rise_at < time <= next_rise]
        if any(level == "x" for _, level in inside) or (times and times[-1][1] == "x" and not inside):
            results.append({"status": "unknown"})
            continue
        up = [time for time, level in inside if level == "1" and time <= fall_at]
        down = [time for time, level in inside if level == "0" and time > fall_at]
        if len(up) != 1 or len(down) != 1 or len(inside) != 2:
            results.append({"status": "held"})
            continue
        rise, fall = up[0] - rise_at, down[0] - fall_at
        results.append({"status": "ok", "rise_ns": rise, "fall_ns": fall,
                        "duty_pct": 100.0 * (down[0] - up[0]) / PERIOD_NS})
    return results


def run_cycles(folder, params_path, cycles, vddio, vdd, temp):
    wave = os.path.join(folder, "cycles.txt")
    crossings = write_cycles(wave, cycles)
    edges = fit.run_model(folder, params_path, wave, vddio, vdd, temp)
    return cycle_figures(edges, crossings)


def range_delay_ns(folder, params_path, vddio, vdd, temp, amplitude=0.1, steps=20):
    """The model's worse-edge delay over the whole common-mode range at one amplitude."""
    fractions = [i / steps for i in range(steps + 1)]
    cycles = [(amplitude, fit.vcm_of(f, vddio)) for f in fractions]
    results = run_cycles(folder, params_path, cycles, vddio, vdd, temp)
    bad = [f for f, r in zip(fractions, results) if r["status"] != "ok"]
    if bad:
        raise fit.FitError(f"the model made no clean cycle at cmpos {', '.join(f'{f:g}' for f in bad)}")
    return max(max(r["rise_ns"], r["fall_ns"]) for r in results)


# GRID

def sweep(params_path, folder):
    rows = []
    for vddio, vdd, temp in itertools.product(GRID["vddio"], GRID["vdd"], GRID["temp"]):
        points = list(itertools.product(GRID["amplitude"], GRID["cm_fraction"]))
        cycles = [(amplitude, fit.vcm_of(f, vddio)) for amplitude, f in points]
        for (amplitude, f), result in zip(points, run_cycles(folder, params_path, cycles, vddio, vdd, temp)):
            rows.append(dict(result, vddio=vddio, vdd=vdd, temp=temp, amplitude=amplitude, cm_fraction=f))
    return rows


def format_rows(rows, params_path):
    lines = [f"# drico model sweep, parameters {params_path}, written by model/sweep.py",
             "# amplitude is peak-to-peak differential at the pins, 200 ps 20-80 % edges, 100 MHz",
             "vddio_v vdd_v temp_c amplitude_mv cmpos vcm_v rise_ns fall_ns duty_pct status"]
    for r in rows:
        vcm = fit.vcm_of(r["cm_fraction"], r["vddio"])
        head = (f"{r['vddio']:.2f} {r['vdd']:.2f} {r['temp']:.0f} {1e3 * r['amplitude']:.0f} "
                f"{r['cm_fraction']:.2f} {vcm:.3f}")
        if r["status"] == "ok":
            lines.append(f"{head} {r['rise_ns']:.4f} {r['fall_ns']:.4f} {r['duty_pct']:.3f} ok")
        else:
            lines.append(f"{head} - - - {r['status']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file of one corner, e.g. model/params/tt.txt")
    parser.add_argument("table", help="table to write")
    args = parser.parse_args(argv)
    fit.read_params(args.params)
    with tempfile.TemporaryDirectory() as folder:
        rows = sweep(os.path.abspath(args.params), folder)
    with open(args.table, "w") as handle:
        handle.write(format_rows(rows, args.params))
    worst = max((max(r["rise_ns"], r["fall_ns"]) for r in rows if r["status"] == "ok"), default=None)
    print(f"{len(rows)} points, {sum(r['status'] != 'ok' for r in rows)} without a clean cycle, "
          f"worst delay {worst:.3f} ns" if worst is not None else "no clean cycle")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.FitError, OSError) as error:
        print(f"model/sweep.py: {error}", file=sys.stderr)
        sys.exit(1)
