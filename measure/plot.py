"""Rail plot of a wake record for the datasheet."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.waveform import WaveformError, read_table  # noqa: E402
from measure.wake import supply_voltage  # noqa: E402


def plot_rails(table, vdd, output):
    table.require(("time", "vvdd", "vgnd", "vddl"))
    nanoseconds = 1e9 * table.time
    vgnd = table["vgnd"]
    vddl = table["vddl"]

    figure, (upper, lower) = plt.subplots(
        2, 1, sharex=True, figsize=(8, 5), dpi=100, height_ratios=(3, 2))

    # virtual rail
    upper.plot(nanoseconds, table["vvdd"], color="tab:blue", label="VVDD")
    upper.axhline(0.95 * vdd, color="gray", linestyle="--", linewidth=0.8, label="95% of VDD")
    upper.set_ylabel("V")
    upper.set_ylim(-0.05 * vdd, 1.1 * vdd)
    upper.legend(loc="lower right")
    upper.grid(alpha=0.3)

    # shared rails, about their means
    lower.plot(nanoseconds, 1e3 * (vgnd - vgnd.mean()), color="tab:red", label="VGND")
    lower.plot(nanoseconds, 1e3 * (vddl - vddl.mean()), color="tab:green", label="VDDL")
    lower.set_ylabel("mV about mean")
    lower.set_xlabel("time (ns)")
    lower.legend(loc="lower right")
    lower.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.plot", description="Plot VVDD, VGND and VDDL of a wake record.")
    parser.add_argument("record", help="wrdata table")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--vdd", required=True, help="supply in V")
    args = parser.parse_args(argv)

    try:
        plot_rails(read_table(args.record), supply_voltage(args.vdd), args.output)
    except (WaveformError, OSError) as error:
        print(f"measure.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
