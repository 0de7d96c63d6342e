import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

TITLE = "Receiver with the extracted core, ss_hot, cmpos 1, 100 MHz (signoff sim signoff/drico.toml clk)"


def main():
    parser = argparse.ArgumentParser(description="Pins, stage outputs and CLK_OUT over the last cycles of a clk run.")
    parser.add_argument("wave", help="clk.txt of one clk bench point")
    parser.add_argument("png")
    parser.add_argument("--fclk-mhz", type=float, default=100.0)
    parser.add_argument("--cycles", type=float, default=2.5)
    parser.add_argument("--title", default=TITLE)
    args = parser.parse_args()
    try:
        wave = runs.read_wave(args.wave)
    except runs.RunError as error:
        sys.exit(f"clk_out_waveform: {error}")

    start = wave["time"][-1] - args.cycles * 1e-6 / args.fclk_mhz
    shown = [index for index, time in enumerate(wave["time"]) if time >= start]
    time_ns = [1e9 * wave["time"][index] for index in shown]

    def trace(name, scale=1.0):
        return [scale * wave[name][index] for index in shown]

    figure, (pin_axes, stage_axes, out_axes) = plt.subplots(3, 1, figsize=(8, 5), dpi=100, sharex=True)
    pin_axes.plot(time_ns, trace("v(inp)"), label="INP")
    pin_axes.plot(time_ns, trace("v(inn)"), label="INN")
    stage_axes.plot(time_ns, trace("va"), label="A")
    stage_axes.plot(time_ns, trace("vb"), label="B")
    out_axes.plot(time_ns, trace("v(clk_out)"), color="black", label="CLK_OUT")

    pin_axes.set_ylabel("pins (V)")
    stage_axes.set_ylabel("stages (V)")
    out_axes.set_ylabel("CLK_OUT (V)")
    out_axes.set_xlabel("time (ns)")
    for axes in (pin_axes, stage_axes, out_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize="small", loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.suptitle(args.title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
