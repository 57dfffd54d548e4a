"""Plot of plain Artrise wakes at tt, ss and ff: rails and segment currents."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.waveform import WaveformError, first_crossing, read_table  # noqa: E402

CORNERS = (("tt", "tt, 1.80 V, 27 C", "tab:blue"),
           ("ss", "ss, 1.62 V, -40 C", "tab:orange"),
           ("ff", "ff, 1.98 V, 85 C", "tab:green"))
SEGMENTS = (("i_m1", "M1", "-"), ("i_m2", "M2", "--"), ("i_m3", "M3", ":"))
SHOWN_NS = (15, 95)


def plot_corners(records, output):
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 8), dpi=100, height_ratios=(3, 2, 2, 3))
    vvdd_axis, vgnd_axis, vddl_axis, current_axis = axes

    for (corner, label, color), record in zip(CORNERS, records):
        table = read_table(record)
        table.require(["time", "ready", "vvdd", "vgnd", "vddl"] + [column for column, _, _ in SEGMENTS])
        nanoseconds = 1e9 * table.time
        shown = (nanoseconds >= SHOWN_NS[0]) & (nanoseconds <= SHOWN_NS[1])
        time = nanoseconds[shown]
        vvdd_axis.plot(time, table["vvdd"][shown], color=color, label=label)
        ready = first_crossing(nanoseconds, table["ready"], 0.5 * table["ready"].max(), "rising")
        if ready is not None:
            vvdd_axis.axvline(ready, color=color, linestyle=":", linewidth=1)
        vgnd_axis.plot(time, 1e3 * table["vgnd"][shown], color=color, label=label)

        # VDDL about its level before the wake, so the corners share one scale
        vddl = table["vddl"]
        before = vddl[nanoseconds < 20].mean()
        vddl_axis.plot(time, 1e3 * (vddl[shown] - before), color=color, label=label)

        for column, segment, style in SEGMENTS:
            current_axis.plot(time, 1e3 * table[column][shown], color=color, linestyle=style,
                              label=f"{segment}, {corner}")

    vvdd_axis.set_ylabel("VVDD (V), ready dotted")
    vgnd_axis.set_ylabel("VGND (mV)")
    vddl_axis.set_ylabel("VDDL (mV about\nits sleep level)")
    current_axis.set_ylabel("segment current (mA)")
    current_axis.set_xlabel("time (ns), wake at 20 ns")
    for axis in axes:
        axis.grid(alpha=0.3)
    vvdd_axis.legend(loc="lower right", fontsize="small")
    current_axis.legend(loc="upper right", fontsize="x-small", ncol=3)
    figure.suptitle("Artrise wake, header and detectors extracted")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("records", nargs=3, help="wake.dat of the tt, ss and ff runs, in that order")
    args = parser.parse_args(argv)
    try:
        plot_corners(args.records, args.output)
    except (WaveformError, OSError) as error:
        print(f"wake_corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
