"""Figures of the wake bench, printed as name = value."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.prbs import check_domain
from measure.waveform import (
    WaveformError,
    clip,
    crossings,
    dip,
    fall_end,
    fall_time,
    first_crossing,
    mean,
    peak_mean,
    peak_slope,
    peak_to_peak,
    read_table,
    rise_time,
    settle_time,
    value_at,
)

COLUMNS = (
    "time", "wake", "clk", "ready", "det_en", "post_on", "ms_start", "ms_end", "ref2",
    "vvdd", "vgnd", "vddl", "prbs", "i_vdda", "i_m1", "i_m2", "i_m3", "i_hdr",
)
AFTER_READY = 20e-9
RAIL_TOLERANCE = 0.05
SEGMENT_FLOOR = 10e-6
SLOPE_WINDOW = 0.5e-9
BIAS_WINDOW = 5e-9


def wake_time(t, wake, ready, rail, vdd, start=None):
    """From the wake edge (the first unless start is given) to the later of ready rising and rail
    settling at 95% of vdd, or None."""
    if start is None:
        start = first_crossing(t, wake, vdd / 2, "rising")
    if start is None:
        return None
    ready_time = first_crossing(t, ready, vdd / 2, "rising", after=start)
    settled = settle_time(t, rail, (1 - RAIL_TOLERANCE) * vdd)
    if ready_time is None or settled is None:
        return None
    return max(ready_time, settled) - start


def rail_held(t, rail, start, vdd):
    _, values = clip(t, rail, start, None)
    return bool(np.all(np.abs(values - vdd) <= RAIL_TOLERANCE * vdd))


def reach_time(t, y, start, level):
    """First time from start on at which y reaches level."""
    if value_at(t, y, start) >= level:
        return start
    return first_crossing(t, y, level, "rising", after=start)


def wake_window(table, rail, vdd, start, notes):
    """Ready after start, the end of the window 20 ns later, and whether the domain woke there."""
    t = table.time
    ready_time = first_crossing(t, table["ready"], vdd / 2, "rising", after=start)
    if ready_time is None:
        notes.append("ready never rises, so the window runs to the end of the record")
        return None, float(t[-1]), 0
    stop = min(ready_time + AFTER_READY, float(t[-1]))
    if not rail_held(t, rail, ready_time, vdd):
        notes.append("VVDD - VGND leaves 5% of VDD after ready")
        return ready_time, stop, 0
    passed, bits = check_domain(t, table["clk"], table["prbs"], ready_time, vdd)
    if not passed:
        notes.append(f"PRBS check fails on {bits.size} sampled bits")
        return ready_time, stop, 0
    return ready_time, stop, 1


def rail_figures(table, rail, start, stop):
    """VGND and VDDL peak-to-peak and the VVDD dip inside the window."""
    t = table.time
    return {
        "vgnd_pp_mv": 1e3 * peak_to_peak(t, table["vgnd"], start, stop),
        "vddl_pp_mv": 1e3 * peak_to_peak(t, table["vddl"], start, stop),
        "vvdd_dip_mv": 1e3 * dip(t, rail, start, stop),
    }


def measure(table, vdd):
    """Returns the figures in print order and notes on what could not be measured."""
    table.require(COLUMNS)
    t = table.time
    half = vdd / 2
    rail = table["vvdd"] - table["vgnd"]
    figures = {}
    notes = []

    # window
    wake_edges = crossings(t, table["wake"], half, "rising")
    wake_edge = float(wake_edges[0]) if wake_edges.size else None
    if wake_edge is None:
        notes.append("wake never rises, so the window is the whole record")
    start = float(t[0]) if wake_edge is None else wake_edge
    ready_time, stop, woke = wake_window(table, rail, vdd, start, notes)
    figures["woke"] = woke
    figures.update(rail_figures(table, rail, start, stop))
    if wake_edge is not None:
        elapsed = wake_time(t, table["wake"], table["ready"], rail, vdd)
        if elapsed is not None:
            figures["wake_ns"] = 1e9 * elapsed

    # the last of several wakes, from its own edge to 20 ns after its own ready
    if wake_edges.size > 1:
        last_edge = float(wake_edges[-1])
        last_notes = []
        _, last_stop, figures["last_woke"] = wake_window(table, rail, vdd, last_edge, last_notes)
        notes.extend(f"last wake: {note}" for note in last_notes)
        figures.update(
            (f"last_{name}", value)
            for name, value in rail_figures(table, rail, last_edge, last_stop).items())
        elapsed = wake_time(t, table["wake"], table["ready"], rail, vdd, start=last_edge)
        if elapsed is not None:
            figures["last_wake_ns"] = 1e9 * elapsed

    # bias
    if wake_edge is not None:
        bias_stop = float(t[-1]) if ready_time is None else ready_time
        if bias_stop > start:
            figures["bias_ua"] = 1e6 * mean(t, table["i_vdda"], start, bias_stop)
        if bias_stop - start >= BIAS_WINDOW:
            figures["bias_peak_ua"] = 1e6 * peak_mean(
                t, table["i_vdda"], BIAS_WINDOW, start, bias_stop)

    # current slopes of the header and of the whole lane (header and VDDA)
    if stop - start >= 2 * SLOPE_WINDOW:
        figures["hdr_didt_ma_ns"] = 1e-6 * peak_slope(
            t, table["i_hdr"], SLOPE_WINDOW, start, stop)
        figures["lane_didt_ma_ns"] = 1e-6 * peak_slope(
            t, table["i_hdr"] + table["i_vdda"], SLOPE_WINDOW, start, stop)
    else:
        notes.append("window too short for the current slopes")

    # noise-limit segment settling
    _, m2_window = clip(t, table["i_m2"], start, stop)
    m2_peak = float(m2_window.max())
    det_edge = first_crossing(t, table["det_en"], half, "rising", after=start)
    if det_edge is not None and m2_peak >= SEGMENT_FLOOR:
        reached = reach_time(t, table["i_m2"], det_edge, 0.9 * m2_peak)
        if reached is not None:
            figures["m2_settle_ns"] = 1e9 * (reached - det_edge)

    # segment current edges
    # M3 is timed over its takeover only, from post_on to ready, because after ready it
    # carries the domain's switching current and would time the domain's edges instead
    post_edge = first_crossing(t, table["post_on"], half, "rising", after=start)
    takeover = None
    if post_edge is not None and ready_time is not None and ready_time > post_edge:
        takeover = (post_edge, ready_time)
    else:
        notes.append("no post_on edge before ready, so M3's rise is not measured")
    edges = (
        ("i1_rise_ns", "i_m1", rise_time, (start, stop)),
        ("i1_fall_ns", "i_m1", fall_time, (start, stop)),
        ("i2_rise_ns", "i_m2", rise_time, (start, stop)),
        ("i3_rise_ns", "i_m3", rise_time, takeover),
    )
    for name, column, edge_time, window_limits in edges:
        if window_limits is None:
            continue
        _, window = clip(t, table[column], *window_limits)
        if window.max() < SEGMENT_FLOOR:
            continue
        duration = edge_time(t, table[column], *window_limits)
        if duration is not None:
            figures[name] = 1e9 * duration

    # pre-boost hand-off
    _, m1_window = clip(t, table["i_m1"], start, stop)
    if m1_window.max() >= SEGMENT_FLOOR:
        m1_off = fall_end(t, table["i_m1"], start, stop)
        if m1_off is not None:
            figures["vvdd_at_m1_off_mv"] = 1e3 * value_at(t, rail, m1_off)
    end_edge = first_crossing(t, table["ms_end"], half, "rising", after=start)
    if end_edge is not None:
        figures["i1_at_ms_end_ua"] = 1e6 * value_at(t, table["i_m1"], end_edge)
    if wake_edge is not None:
        above_ref2 = rail - (table["ref2"] - table["vgnd"])
        ref2_passed = first_crossing(t, above_ref2, 0.0, "rising", after=wake_edge)
        if ref2_passed is not None:
            figures["i1_at_ref2_ua"] = 1e6 * value_at(t, table["i_m1"], ref2_passed)

    return figures, notes


def supply_voltage(text):
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise WaveformError(f"VDD '{text}' is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise WaveformError(f"VDD '{text}' is not a positive voltage")
    return vdd


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value + 0.0:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.wake", description="Print the wake bench figures.")
    parser.add_argument("--file", help="wrdata table (default $SIGNOFF_DIR/wake.dat)")
    parser.add_argument("--vdd", help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        if args.file:
            path = Path(args.file)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "wake.dat"
        else:
            raise WaveformError("no input: give --file or set SIGNOFF_DIR")
        vdd_text = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if vdd_text is None:
            raise WaveformError("no supply: give --vdd or set SIGNOFF_VDD")
        vdd = supply_voltage(vdd_text)
        figures, notes = measure(read_table(path), vdd)
    except WaveformError as error:
        print(f"measure.wake: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"measure.wake: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
