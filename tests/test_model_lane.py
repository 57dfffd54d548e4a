import numpy as np
import pytest

from measure.waveform import Table, WaveformError
from model import blocks, spice
from model.fit import FitError
from model.lane import MODEL_COLUMNS, rail_figures


def lane_table(ready_at=60e-9, vgnd_swing=0.02, vddl_swing=0.03, vdd=1.8):
    t = np.arange(0, 120e-9, 10e-12)
    wake = np.where(t > 20e-9, vdd, 0.0)
    ready = np.where(t > ready_at, vdd, 0.0)
    vvdd = np.clip((t - 22e-9) / 20e-9, 0, 1) * vdd
    burst = (t > 30e-9) & (t < 31e-9)
    vgnd = np.where(burst, vgnd_swing, 0.0)
    vddl = vdd - np.where(burst, vddl_swing, 0.0)
    zeros = np.zeros_like(t)
    columns = {"time": t, "wake": wake, "clk": zeros, "ready": ready, "ms_start": zeros, "ms_end": zeros,
               "vvdd": vvdd, "vgnd": vgnd, "vddl": vddl, "i_vdda": zeros}
    return Table(MODEL_COLUMNS, np.column_stack([columns[name] for name in MODEL_COLUMNS]))


def test_rail_figures_known_answer():
    figures = rail_figures(lane_table(), 1.8)
    assert figures["vgnd_pp_mv"] == pytest.approx(20, abs=0.1)
    assert figures["vddl_pp_mv"] == pytest.approx(30, abs=0.1)
    assert figures["wake_ns"] == pytest.approx(40, abs=0.05)


def test_rail_figures_window_ends_20_ns_after_ready():
    late = lane_table(ready_at=60e-9)
    t = late.time
    late.data[:, MODEL_COLUMNS.index("vgnd")] += np.where(t > 85e-9, 0.05, 0.0)
    assert rail_figures(late, 1.8)["vgnd_pp_mv"] == pytest.approx(20, abs=0.1)


def test_rail_figures_fail_without_ready():
    table = lane_table(ready_at=1.0)
    with pytest.raises(WaveformError):
        rail_figures(table, 1.8)


def test_rail_figures_fail_on_a_short_record():
    with pytest.raises(WaveformError):
        rail_figures(lane_table(ready_at=110e-9), 1.8)


def test_corner_needs_the_signoff_environment(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Corner({"SIGNOFF_DIR": str(tmp_path)})


def test_header_widths_from_the_netlist():
    widths = blocks.header_widths()
    assert widths == {"m1": 5.0, "m2": 120.0, "m3": 2500.0}


def bias_record():
    """VDDA current with the enables rising at 5 ns, nl_on falling at 95 ns and det_en at 130 ns."""
    t = np.arange(0, 145e-9, 10e-12)
    edges = {"det_on": 5e-9, "nl_on": 5e-9, "nl_off": 95e-9, "det_off": 130e-9}
    since = np.maximum(t - 5e-9 - 0.2e-9, 0)
    tau, charge = 0.15e-9, 0.1e-12
    awake = (t > 5.2e-9) & (t < 130e-9)
    on = 1 - np.exp(-since / 0.8e-9)
    share = np.where(t < 95e-9, on, on[np.searchsorted(t, 95e-9)] * np.exp(-np.maximum(t - 95e-9, 0) / 4e-9))
    current = 50e-6 * awake + 120e-6 * share * (t < 130e-9)
    current += charge * since / tau ** 2 * np.exp(-since / tau)
    return t, current, edges


def test_bias_current_known_answer():
    t, current, edges = bias_record()
    fitted = blocks.bias_current(t, current, edges)
    assert fitted["idd"] == pytest.approx(50e-6, rel=0.01)
    assert fitted["isink"] == pytest.approx(120e-6, rel=0.01)
    assert fitted["sink_fall"] == pytest.approx(4e-9, rel=0.05)
    assert fitted["delay"] == pytest.approx(0.2e-9, abs=0.1e-9)
    assert "iboost" not in fitted and "window" not in fitted

    # the start shape carries the pulse and what the sinks' first-order step misses
    begun = edges["det_on"] + fitted["delay"]
    shape = (t >= begun) & (t < begun + 4e-9)
    start = t[shape] - begun
    centres = 0.25e-9 * np.arange(16)
    rebuilt = np.exp(-(((start[:, None] - centres[None, :]) / 0.25e-9) ** 2)) @ np.array(
        [fitted[f"a{k}"] for k in range(16)])
    sinks = fitted["isink"] * (1 - np.exp(-(t[shape] - edges["nl_on"]) / fitted["sink_rise"]))
    model = fitted["idd"] + sinks + rebuilt
    assert np.sqrt(np.mean((model - current[shape]) ** 2)) < 0.05 * current[shape].max()


def test_bias_current_needs_the_sinks():
    t, current, edges = bias_record()
    flat = np.where((t > 5.2e-9) & (t < 130e-9), 50e-6, 0.0)
    with pytest.raises(FitError):
        blocks.bias_current(t, flat, edges)


def test_pin_capacitance_from_a_known_charge():
    t = np.arange(0, 20e-9, 10e-12)
    voltage = np.clip((t - 5e-9) / 0.5e-9, 0, 1) * 1.8
    current = 25e-15 * np.gradient(voltage, t)
    assert blocks.pin_capacitance(t, voltage, current, 1.8) == pytest.approx(25e-15, rel=0.01)


def fake_kit(tmp_path, text):
    library = tmp_path / spice.KIT_CELLS
    library.parent.mkdir(parents=True)
    library.write_text(text)
    return {"PDK_ROOT": str(tmp_path)}


def test_kit_cells_copies_only_the_named_cell(tmp_path):
    environ = fake_kit(tmp_path, "* lib\n.subckt sky130_fd_sc_hd__and2_1x A X\nR1 A X 2\n.ends\n\n"
                                 ".subckt sky130_fd_sc_hd__and2_1 A B X\nR1 A X 1\n.ends\n"
                                 ".subckt sky130_fd_sc_hd__buf_1 A X\nR1 A X 3\n.ends\n")
    path = spice.kit_cells(["sky130_fd_sc_hd__and2_1"], tmp_path / "cells.spice", environ)
    assert path.read_text() == ".subckt sky130_fd_sc_hd__and2_1 A B X\nR1 A X 1\n.ends\n"


def test_kit_cells_fail_on_a_missing_cell_or_kit(tmp_path):
    environ = fake_kit(tmp_path, ".subckt sky130_fd_sc_hd__buf_1 A X\nR1 A X 3\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.kit_cells(["sky130_fd_sc_hd__and2_1"], tmp_path / "cells.spice", environ)
    with pytest.raises(spice.SimulationError):
        spice.kit_cells(["sky130_fd_sc_hd__buf_1"], tmp_path / "cells.spice", {})
    with pytest.raises(spice.SimulationError):
        spice.kit_cells(["sky130_fd_sc_hd__buf_1"], tmp_path / "cells.spice", {"PDK_ROOT": str(tmp_path / "nokit")})
