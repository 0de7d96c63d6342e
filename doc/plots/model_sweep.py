import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Model delay over common mode, amplitude and temperature.")
    parser.add_argument("table", help="table written by model/sweep.py")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        rows = runs.read_model_sweep(args.table)
    except runs.RunError as error:
        sys.exit(f"model_sweep: {error}")

    def pick(**conditions):
        return [r for r in rows if r["status"] == "ok" and all(r[k] == v for k, v in conditions.items())]

    figure, (cm_axes, temp_axes) = plt.subplots(1, 2, figsize=(8, 5), dpi=90)
    amplitudes = sorted({r["amplitude_mv"] for r in rows})
    for amplitude in amplitudes:
        points = sorted(pick(vddio_v=3.3, vdd_v=1.2, temp_c=27, amplitude_mv=amplitude), key=lambda r: r["vcm_v"])
        if points:
            cm_axes.plot([r["vcm_v"] for r in points], [max(r["rise_ns"], r["fall_ns"]) for r in points],
                         marker=".", label=f"{amplitude:.0f} mVppd")
    for vddio in sorted({r["vddio_v"] for r in rows}):
        for vdd, style in ((1.08, "--"), (1.32, "-")):
            points = sorted(pick(vddio_v=vddio, vdd_v=vdd, amplitude_mv=100, cmpos=0.5), key=lambda r: r["temp_c"])
            temp_axes.plot([r["temp_c"] for r in points], [max(r["rise_ns"], r["fall_ns"]) for r in points],
                           linestyle=style, marker=".", label=f"VDDIO {vddio:g} V, VDD {vdd:g} V")
    held = [r["amplitude_mv"] for r in rows if r["status"] != "ok"]

    cm_axes.set_title("VDDIO 3.3 V, VDD 1.2 V, 27 C", fontsize="small")
    cm_axes.set_xlabel("input common mode (V)")
    temp_axes.set_title("100 mVppd, cmpos 0.5", fontsize="small")
    temp_axes.set_xlabel("temperature (C)")
    for axes in (cm_axes, temp_axes):
        axes.set_ylabel("model delay, worse edge (ns)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize="x-small")
    levels = ", ".join(f"{amplitude:.0f}" for amplitude in sorted(set(held)))
    note = f"; CLK_OUT held at {len(held)} points, at {levels} mVppd" if held else ""
    figure.suptitle(f"Model with typical parameters (make model-sweep{note})", fontsize="medium")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
