import numpy as np
import pytest

from measure.waveform import Table, WaveformError
from model import blocks, spice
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


def test_bias_current_known_answer():
    t = np.arange(0, 80e-9, 10e-12)
    enable = 5e-9
    since = np.maximum(t - enable - 0.2e-9, 0)
    tau, charge = 0.15e-9, 0.1e-12
    current = np.where(t > enable, 75e-6, 0.0) + np.where((t > enable) & (t < enable + 22e-9), 95e-6, 0.0)
    current += charge * since / tau ** 2 * np.exp(-since / tau)
    fitted = blocks.bias_current(t, current, enable)
    assert fitted["idd"] == pytest.approx(75e-6, rel=0.01)
    assert fitted["iboost"] == pytest.approx(95e-6, rel=0.05)
    assert fitted["window"] == pytest.approx(22e-9, rel=0.05)
    assert fitted["delay"] == pytest.approx(0.2e-9, abs=0.1e-9)
    centres = 0.25e-9 * np.arange(16)
    shape = (t >= enable + fitted["delay"]) & (t < enable + fitted["delay"] + 4e-9)
    start = t[shape] - enable - fitted["delay"]
    rebuilt = np.exp(-(((start[:, None] - centres[None, :]) / 0.25e-9) ** 2)) @ np.array(
        [fitted[f"a{k}"] for k in range(16)])
    pulse = current[shape] - 75e-6 - 95e-6
    # the fit starts part way up the pulse's edge, so its charge and peak are held, not its first points
    assert np.sum(rebuilt) == pytest.approx(np.sum(pulse), rel=0.05)
    assert rebuilt.max() == pytest.approx(pulse.max(), rel=0.15)
    assert start[np.argmax(rebuilt)] == pytest.approx(start[np.argmax(pulse)], abs=0.2e-9)
