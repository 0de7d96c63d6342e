import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Supply current against input common mode at every corner.")
    parser.add_argument("png")
    parser.add_argument("--sweeps", default="doc/sweeps", help="folder of the recorded clk_<corner>.txt")
    parser.add_argument("--limits", default="signoff/drico.limits.toml")
    args = parser.parse_args()
    try:
        sweeps = runs.load_sweeps(args.sweeps, args.limits)
    except (OSError, runs.RunError) as error:
        sys.exit(f"current_vs_cm: {error}")

    figure, (total_axes, core_axes) = plt.subplots(1, 2, figsize=(8, 5), dpi=100,
                                                   gridspec_kw={"width_ratios": [3, 2]})
    for corner, (vcm, points) in sweeps.items():
        line, = total_axes.plot(vcm, [point["supply_ma"] for point in points], marker=".", label=corner)
        total_axes.plot(vcm, [point["supply_io_ma"] for point in points], color=line.get_color(),
                        linestyle="--")
        core_axes.plot(vcm, [1e3 * point["supply_core_ma"] for point in points], marker=".",
                       color=line.get_color())
    total_axes.axhline(1.2, color="grey", linestyle=":", label="1.2 mA (tt)")

    total_axes.set_ylabel("VDDIO + VDD (solid), VDDIO alone (dashed) (mA)")
    core_axes.set_ylabel("VDD (uA)")
    for axes in (total_axes, core_axes):
        axes.set_xlabel("input common mode (V)")
        axes.grid(alpha=0.3)
    total_axes.legend(fontsize="small")
    figure.suptitle("Supply current, schematic leaves, 100 MHz (make sweep-cmpos, doc/sweeps)",
                    fontsize="medium")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
