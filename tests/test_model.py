import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("drico.sv", "replay_tb.sv")]
CASES = os.path.join(ROOT, "tests", "cases")
HAND = os.path.join(CASES, "model_params_hand.txt")

# Hand answer of model_params_hand.txt at 100 mVppd in 200 ps (see its header)
RISE_NS = 0.6
FALL_NS = 0.75
TOLERANCE_NS = 0.002


# BUILDS

@pytest.fixture(scope="module", params=["icarus", "verilator"])
def simulator(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    if request.param == "icarus":
        binary = folder / "replay.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + SOURCES, check=True)
        return ["vvp", "-n", str(binary)]
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "replay_tb",
                    "-Mdir", str(folder / "obj")] + SOURCES, check=True, capture_output=True)
    return [str(folder / "obj" / "Vreplay_tb")]


def trapezoid(path, amplitude, cm=1.65, first_high=False, cycles=3, period=10.0, ramp=0.2, step=0.005):
    """Pins swinging amplitude (peak to peak, differential) with linear ramps, finely sampled."""
    sign = -1.0 if first_high else 1.0
    points = [(0.0, -sign)]
    for cycle in range(cycles):
        start = 5.0 + cycle * period
        for begin, level in ((start, sign), (start + period / 2, -sign)):
            count = int(round(ramp / step))
            for i in range(count + 1):
                points.append((begin + ramp * i / count, -level + 2 * level * i / count))
    with open(path, "w") as handle:
        for time, unit in points:
            vd = unit * amplitude / 2
            handle.write(f"{time:.4f} {cm + vd / 2:.6f} {cm - vd / 2:.6f}\n")
    return [(5.0 + c * period + ramp / 2, 5.0 + c * period + period / 2 + ramp / 2) for c in range(cycles)]


def run(simulator, tmp_path, params, wave, *plusargs):
    edges = tmp_path / "edges.txt"
    result = subprocess.run(simulator + [f"+drico_params={params}", f"+wave={wave}", f"+edges={edges}"]
                            + list(plusargs), capture_output=True, text=True, timeout=120)
    return result, edges


def read_edges(path):
    with open(path) as handle:
        return [(float(time), level) for time, level in (line.split() for line in handle)]


def delays_after(edges, crossings):
    """Delay of the first edge of each kind after each pin crossing."""
    found = []
    for rise_at, fall_at in crossings:
        rise = next(t for t, level in edges if level == "1" and t > rise_at)
        fall = next(t for t, level in edges if level == "0" and t > fall_at)
        found.append((rise - rise_at, fall - fall_at))
    return found


# KNOWN DELAYS

def test_known_delay_rising_first(simulator, tmp_path):
    wave = tmp_path / "wave.txt"
    crossings = trapezoid(wave, 0.1)
    result, edges = run(simulator, tmp_path, HAND, wave)
    assert result.returncode == 0, result.stdout + result.stderr
    for rise, fall in delays_after(read_edges(edges), crossings):
        assert rise == pytest.approx(RISE_NS, abs=TOLERANCE_NS)
        assert fall == pytest.approx(FALL_NS, abs=TOLERANCE_NS)


def test_known_delay_falling_first(simulator, tmp_path):
    wave = tmp_path / "wave.txt"
    crossings = trapezoid(wave, 0.1, first_high=True)
    result, edges = run(simulator, tmp_path, HAND, wave)
    assert result.returncode == 0, result.stdout + result.stderr
    logged = read_edges(edges)
    assert [level for t, level in logged if t == 0.0][-1] == "1"
    assert [level for t, level in logged if t > 0.0][:2] == ["0", "1"]
    for cycle, (fall_at, rise_at) in enumerate(crossings):
        logged = read_edges(edges)
        fall = next(t for t, level in logged if level == "0" and t > fall_at)
        rise = next(t for t, level in logged if level == "1" and t > rise_at)
        assert fall - fall_at == pytest.approx(FALL_NS, abs=TOLERANCE_NS)
        assert rise - rise_at == pytest.approx(RISE_NS, abs=TOLERANCE_NS)


def test_steeper_input_shortens_overdrive_time(simulator, tmp_path):
    wave = tmp_path / "wave.txt"
    crossings = trapezoid(wave, 0.2)
    result, edges = run(simulator, tmp_path, HAND, wave)
    assert result.returncode == 0, result.stdout + result.stderr
    rise, fall = delays_after(read_edges(edges), crossings)[1]
    assert rise == pytest.approx(RISE_NS - 0.05, abs=TOLERANCE_NS)
    assert fall == pytest.approx(FALL_NS - 0.05, abs=TOLERANCE_NS)


def test_temperature_term(simulator, tmp_path):
    wave = tmp_path / "wave.txt"
    crossings = trapezoid(wave, 0.1)
    result, edges = run(simulator, tmp_path, HAND, wave, "+temp=77")
    assert result.returncode == 0, result.stdout + result.stderr
    rise, fall = delays_after(read_edges(edges), crossings)[1]
    assert rise == pytest.approx(1.1 * RISE_NS, abs=TOLERANCE_NS)
    assert fall == pytest.approx(1.1 * FALL_NS, abs=TOLERANCE_NS)


def test_supply_terms(simulator, tmp_path):
    wave = tmp_path / "wave.txt"
    crossings = trapezoid(wave, 0.1)
    result, edges = run(simulator, tmp_path, HAND, wave, "+vddio=2.525", "+vdd=1.1")
    assert result.returncode == 0, result.stdout + result.stderr
    rise, fall = delays_after(read_edges(edges), crossings)[1]
    assert rise == pytest.approx(0.4 * 1.5 + 0.2 * 1.125, abs=TOLERANCE_NS)
    assert fall == pytest.approx(0.4 * 1.5 + 0.35 * 1.125, abs=TOLERANCE_NS)


# HOLD AND UNKNOWN

def test_input_below_least_holds(simulator, tmp_path):
    wave = tmp_path / "wave.txt"
    trapezoid(wave, 0.04)
    result, edges = run(simulator, tmp_path, HAND, wave)
    assert result.returncode == 0, result.stdout + result.stderr
    assert {level for t, level in read_edges(edges) if t > 0.0} == {"0"}


def test_input_below_least_holds_high(simulator, tmp_path):
    wave = tmp_path / "wave.txt"
    trapezoid(wave, 0.04, first_high=True)
    result, edges = run(simulator, tmp_path, HAND, wave)
    assert result.returncode == 0, result.stdout + result.stderr
    assert {level for t, level in read_edges(edges) if t > 0.0} == {"1"}


# Verilator has two states, so the unknown output is judged in Icarus alone.
@pytest.mark.parametrize("supply", ["+vddio=2.4", "+vdd=1.0"])
def test_low_supply_drives_unknown(tmp_path, supply):
    binary = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + SOURCES, check=True)
    wave = tmp_path / "wave.txt"
    trapezoid(wave, 0.1)
    result, edges = run(["vvp", "-n", str(binary)], tmp_path, HAND, wave, supply)
    assert result.returncode == 0, result.stdout + result.stderr
    assert {level for _, level in read_edges(edges)} == {"x"}


def test_unknown_strap_drives_unknown(tmp_path):
    binary = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + SOURCES, check=True)
    wave = tmp_path / "wave.txt"
    trapezoid(wave, 0.1)
    result, edges = run(["vvp", "-n", str(binary)], tmp_path, HAND, wave, "+term_en=x")
    assert result.returncode == 0, result.stdout + result.stderr
    assert {level for _, level in read_edges(edges)} == {"x"}


# BROKEN PARAMETER FILES

@pytest.mark.parametrize("params", ["model_params_garbled.txt", "model_params_short.txt",
                                    "model_params_twice.txt", "model_params_knee.txt", "no_such_file.txt"])
def test_bad_parameter_file_fails(simulator, tmp_path, params):
    wave = tmp_path / "wave.txt"
    trapezoid(wave, 0.1)
    result, _ = run(simulator, tmp_path, os.path.join(CASES, params), wave)
    assert result.returncode != 0


def test_tools_present():
    for tool in ("iverilog", "vvp", "verilator"):
        assert shutil.which(tool), f"{tool} is not installed"
