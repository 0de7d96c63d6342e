import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))

import measure  # noqa: E402

WAVE_COLUMNS = ("time", "v(inp)", "v(inn)", "v(clk_out)", "va", "vb", "iddio", "idd")


class RunError(Exception):
    pass


# SWEEP PRINTOUT

def parse_point(line):
    """Split one printed point, 'clk tt cmpos=0.5 ...: bad_cycles=0, duty_pct=49.98, ...'."""
    head, separator, tail = line.partition(":")
    words = head.split()
    if not separator or len(words) < 3:
        raise RunError(f"not a sweep point: {line.strip()}")
    point = {"bench": words[0], "corner": words[1]}
    try:
        for item in words[2:] + [field.strip() for field in tail.split(",")]:
            name, value = item.split("=")
            point[name] = float(value)
    except ValueError:
        raise RunError(f"garbled sweep point: {line.strip()}")
    return point


def read_sweep(path, figures=("duty_pct", "delay_ns", "supply_ma", "supply_io_ma", "supply_core_ma")):
    """Points of one corner, sorted by cmpos. The trailing 'Not a sign-off' line is skipped."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("Not a sign-off")]
    points = [parse_point(line) for line in lines]
    if not points:
        raise RunError(f"{path}: no sweep point")
    if len({point["corner"] for point in points}) != 1:
        raise RunError(f"{path}: more than one corner")
    for point in points:
        missing = [name for name in ("cmpos",) + tuple(figures) if name not in point]
        if missing:
            raise RunError(f"{path}: cmpos={point.get('cmpos')} lacks {', '.join(missing)}")
    return sorted(points, key=lambda point: point["cmpos"])


# CORNERS

def corner_vddio(limits_path):
    with open(limits_path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    supplies = {corner["name"]: corner.get("params", {}).get("vddio") for corner in corners}
    if not supplies or None in supplies.values():
        raise RunError(f"{limits_path}: a corner without vddio")
    return supplies


def common_mode(cmpos, vddio):
    return 0.3 + cmpos * (vddio - 0.6)


# WAVEFORM

def read_wave(path):
    """Columns of the clk bench's clk.txt, as lists."""
    try:
        table = measure.load_table(path)
    except measure.MeasureError as error:
        raise RunError(str(error))
    missing = [name for name in WAVE_COLUMNS if name not in table]
    if missing:
        raise RunError(f"{path}: no column {', '.join(missing)}")
    return table


def load_sweeps(folder, limits_path):
    """Common mode in volts and the points of every corner of the limits file, from clk_<corner>.txt."""
    sweeps = {}
    for corner, vddio in corner_vddio(limits_path).items():
        points = read_sweep(os.path.join(folder, f"clk_{corner}.txt"))
        sweeps[corner] = ([common_mode(point["cmpos"], vddio) for point in points], points)
    return sweeps


# MODEL SWEEP

MODEL_COLUMNS = ("vddio_v", "vdd_v", "temp_c", "amplitude_mv", "cmpos", "vcm_v", "rise_ns", "fall_ns",
                 "duty_pct", "status")


def read_model_sweep(path):
    """Rows of a table written by model/sweep.py; figures are None where the model made no clean cycle."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0]) != MODEL_COLUMNS:
        raise RunError(f"{path}: not a model sweep table")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(MODEL_COLUMNS) or fields[-1] not in ("ok", "held", "unknown"):
            raise RunError(f"{path}: garbled row: {' '.join(fields)}")
        row = {"status": fields[-1]}
        try:
            for name, field in zip(MODEL_COLUMNS[:-1], fields):
                row[name] = None if field == "-" and row["status"] != "ok" else float(field)
        except ValueError:
            raise RunError(f"{path}: garbled row: {' '.join(fields)}")
        rows.append(row)
    if not rows:
        raise RunError(f"{path}: no rows")
    return rows
