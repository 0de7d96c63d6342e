import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Delay and duty cycle against input common mode at every corner.")
    parser.add_argument("png")
    parser.add_argument("--sweeps", default="doc/sweeps", help="folder of the recorded clk_<corner>.txt")
    parser.add_argument("--limits", default="signoff/drico.limits.toml")
    args = parser.parse_args()
    try:
        sweeps = runs.load_sweeps(args.sweeps, args.limits)
    except (OSError, runs.RunError) as error:
        sys.exit(f"delay_duty_vs_cm: {error}")

    figure, (delay_axes, duty_axes) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    for corner, (vcm, points) in sweeps.items():
        delay_axes.plot(vcm, [point["delay_ns"] for point in points], marker=".", label=corner)
        duty_axes.plot(vcm, [point["duty_pct"] for point in points], marker=".", label=corner)
    delay_axes.axhline(1.5, color="grey", linestyle=":", label="limit")

    delay_axes.set_ylabel("delay, worse edge (ns)")
    duty_axes.set_ylabel("duty cycle, cycle farthest from 50 (%)")
    duty_axes.ticklabel_format(axis="y", useOffset=False)
    for axes in (delay_axes, duty_axes):
        axes.set_xlabel("input common mode (V)")
        axes.grid(alpha=0.3)
    delay_axes.legend(fontsize="small")
    figure.suptitle("Schematic leaves, 100 mVppd at the pins, 100 MHz (make sweep-cmpos, doc/sweeps)",
                    fontsize="medium")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
