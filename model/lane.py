"""The whole lane on the model and on the transistors, measured as the wake bench measures it."""

import os

from measure.wake import AFTER_READY, wake_time
from measure.waveform import WaveformError, first_crossing, peak_to_peak, read_table
from model import spice

MODEL_COLUMNS = ("time", "wake", "clk", "ready", "ms_start", "ms_end", "vvdd", "vgnd", "vddl", "i_vdda")


def rail_figures(table, vdd):
    """VGND and VDDL peak-to-peak and the wake time, in the wake bench's window."""
    table.require(MODEL_COLUMNS[:9])
    t = table.time
    half = vdd / 2
    start = first_crossing(t, table["wake"], half, "rising")
    if start is None:
        raise WaveformError(f"{table.source}: wake never rises")
    ready = first_crossing(t, table["ready"], half, "rising", after=start)
    if ready is None:
        raise WaveformError(f"{table.source}: ready never rises")
    if ready + AFTER_READY > float(t[-1]):
        raise WaveformError(f"{table.source}: record ends before {1e9 * AFTER_READY:.0f} ns after ready")
    stop = ready + AFTER_READY
    elapsed = wake_time(t, table["wake"], table["ready"], table["vvdd"] - table["vgnd"], vdd)
    if elapsed is None:
        raise WaveformError(f"{table.source}: VVDD never settles within 5% of VDD")
    return {
        "vgnd_pp_mv": 1e3 * peak_to_peak(t, table["vgnd"], start, stop),
        "vddl_pp_mv": 1e3 * peak_to_peak(t, table["vddl"], start, stop),
        "wake_ns": 1e9 * elapsed,
    }


def link_sequencer(folder):
    if not spice.SEQUENCER.is_file():
        raise spice.SimulationError(f"missing {spice.SEQUENCER} (make cosim)")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    os.symlink(spice.SEQUENCER, link)


def run_model(corner, card_file, replace=None, folder=None):
    folder = folder or corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    link_sequencer(folder)
    text = spice.compose(spice.ROOT / "benches" / "model_wake.sp", [corner.header, corner.netlist, card_file],
                         replace)
    path, = spice.run(text, folder, "model_wake", ["model_wake.dat"], osdi=True)
    return rail_figures(read_table(path), corner.vdd)


def run_transistors(corner):
    folder = corner.folder / "transistors"
    folder.mkdir(parents=True, exist_ok=True)
    link_sequencer(folder)
    # the domain's clock gate of the wake bench
    gate = spice.kit_cells(["sky130_fd_sc_hd__and2_1"], folder / "kit_cells.spice")
    text = spice.compose(spice.ROOT / "benches" / "wake.sp", [corner.header, corner.netlist, gate],
                         {"$ROOT/build/artrise_cosim.vvp": "./sequencer.vvp"})
    path, = spice.run(text, folder, "wake", ["wake.dat"])
    return rail_figures(read_table(path), corner.vdd)
