"""Reader and waveform primitives of measure.waveform."""

from pathlib import Path

import numpy as np
import pytest

from measure.waveform import (
    WaveformError,
    crossings,
    dip,
    fall_end,
    fall_time,
    first_crossing,
    mean,
    parse_table,
    peak_to_peak,
    read_table,
    rise_time,
    settle_time,
)

CASES = Path(__file__).parent / "cases"


def trapezoid(t, start, top, end, bottom, height=1.0):
    """0 until start, up to height at top, flat until end, down to 0 at bottom."""
    return height * np.interp(t, [start, top, end, bottom], [0.0, 1.0, 1.0, 0.0])


# reader

def test_reads_columns_by_name():
    table = read_table(CASES / "wake_asleep.dat")
    assert table.names[0] == "time"
    assert table.time == pytest.approx([0.0, 1e-10, 2e-10, 3e-10, 4e-10])
    assert table["vddl"] == pytest.approx(1.7955)
    assert table["vgnd"] == pytest.approx(1.2e-3)
    assert table["i_vdda"] == pytest.approx(2e-9)


def test_voltage_vector_names_are_accepted():
    table = parse_table("time v(vvdd) i_m1\n0 0.1 1e-3\n1e-9 0.2 2e-3\n")
    assert table["vvdd"] == pytest.approx([0.1, 0.2])
    assert table["v(vvdd)"] == pytest.approx([0.1, 0.2])


def test_unknown_column_raises():
    table = read_table(CASES / "wake_asleep.dat")
    with pytest.raises(WaveformError, match="no_such"):
        table["no_such"]


@pytest.mark.parametrize("case, message", [
    ("wake_empty.dat", "empty"),
    ("wake_header_only.dat", "data rows"),
    ("wake_truncated.dat", "fields"),
    ("wake_garbled.dat", "non-numeric"),
    ("wake_nan.dat", "NaN"),
    ("wake_time_backwards.dat", "backwards"),
])
def test_bad_records_raise(case, message):
    with pytest.raises(WaveformError, match=message):
        read_table(CASES / case)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.dat")


def test_missing_column_raises():
    table = read_table(CASES / "wake_missing_column.dat")
    with pytest.raises(WaveformError, match="i_m3"):
        table.require(["vvdd", "i_m3"])


def test_first_column_must_be_time():
    with pytest.raises(WaveformError, match="time"):
        parse_table("vvdd time\n0 0\n1 1\n")


# crossings

def test_crossing_times_by_edge():
    t = np.linspace(0.0, 6.0, 61)
    y = np.interp(t, [0, 1, 3, 4, 6], [0, 1, 0, 1, 0])
    assert crossings(t, y, 0.25, "rising") == pytest.approx([0.25, 3.25])
    assert crossings(t, y, 0.25, "falling") == pytest.approx([2.5, 5.5])
    assert crossings(t, y, 0.25, "both") == pytest.approx([0.25, 2.5, 3.25, 5.5])


def test_crossing_is_interpolated_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 0.0, 4.0])
    assert first_crossing(t, y, 1.0) == pytest.approx(1.25)
    assert first_crossing(t, 4.0 - y, 3.0, "falling") == pytest.approx(1.25)
    assert first_crossing(t, y, 5.0) is None


def test_first_crossing_after_a_time():
    t = np.linspace(0.0, 6.0, 61)
    y = np.interp(t, [0, 1, 3, 4, 6], [0, 1, 0, 1, 0])
    assert first_crossing(t, y, 0.5, "rising", after=1.0) == pytest.approx(3.5)


# window figures

def test_peak_to_peak_inside_window_only():
    t = np.linspace(0.0, 100e-9, 10001)
    y = 0.02 * np.sin(2 * np.pi * 763e6 * t) * ((t > 30e-9) & (t < 60e-9))
    y = y + 0.2 * ((t > 80e-9) & (t < 81e-9))
    assert peak_to_peak(t, y, 20e-9, 70e-9) == pytest.approx(0.04, rel=1e-3)
    assert peak_to_peak(t, y) == pytest.approx(0.22, rel=1e-3)


def test_peak_to_peak_interpolates_window_limits():
    t = np.arange(0.0, 11.0)
    assert peak_to_peak(t, t, 2.5, 7.5) == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_dip_is_largest_fall_below_running_maximum(first, second):
    t = np.arange(7.0)
    y = np.array([0.0, 1.0, 1.0 - first, 1.2, 1.2 - second, 1.5, 1.6])
    assert dip(t, y) == pytest.approx(max(first, second))


def test_dip_ignores_rises_and_outside_window():
    t = np.arange(8.0)
    y = np.array([2.0, 0.0, 0.5, 0.9, 1.0, 0.96, 1.1, 1.2])
    assert dip(t, y, 2.0, 7.0) == pytest.approx(0.04)
    assert dip(t, y) == pytest.approx(2.0)
    assert dip(t, t) == 0.0


def test_time_weighted_mean():
    t = np.concatenate((np.linspace(0.0, 2.0, 3), np.linspace(2.01, 4.0, 200)))
    y = np.where(t <= 2.0, 100e-6, 160e-6)
    assert mean(t, y) == pytest.approx(130e-6, rel=5e-3)
    assert mean(t, y, 0.0, 2.0) == pytest.approx(100e-6)


# settling

def test_settles_after_last_entry():
    t = np.linspace(0.0, 10.0, 101)
    y = np.interp(t, [0, 3, 5, 6, 7, 10], [0.0, 1.0, 1.0, 0.8, 1.0, 1.0])
    assert settle_time(t, y, 0.9) == pytest.approx(6.5)


def test_settle_none_when_record_ends_low():
    t = np.linspace(0.0, 10.0, 101)
    y = np.interp(t, [0, 3, 9, 10], [0.0, 1.0, 1.0, 0.5])
    assert settle_time(t, y, 0.9) is None


def test_settle_at_start_when_always_high():
    t = np.linspace(2.0, 10.0, 81)
    assert settle_time(t, np.ones_like(t), 0.9) == pytest.approx(2.0)


# current edges

def test_rise_and_fall_times_are_not_swapped():
    t = np.linspace(0.0, 20.0, 2001)
    y = trapezoid(t, 1.0, 3.0, 5.0, 10.0, height=1e-3)
    assert rise_time(t, y) == pytest.approx(1.6)
    assert fall_time(t, y) == pytest.approx(4.0)
    assert fall_end(t, y) == pytest.approx(9.5)


def test_edges_are_relative_to_the_peak():
    t = np.linspace(0.0, 20.0, 2001)
    y = trapezoid(t, 1.0, 3.0, 5.0, 10.0, height=2e-3) + 1e-4 * (t > 15.0)
    assert rise_time(t, y) == pytest.approx(1.6)
    assert fall_time(t, y) == pytest.approx(4.0)


def test_missing_edges_are_none():
    t = np.linspace(0.0, 20.0, 2001)
    y = trapezoid(t, 1.0, 3.0, 5.0, 10.0)
    assert fall_time(t, y, 0.0, 8.0) is None
    assert rise_time(t, y, 4.0, 20.0) is None
    assert fall_time(t, y, 4.0, 20.0) == pytest.approx(4.0)
    assert rise_time(t, -y) is None


def test_edges_of_the_larger_pulse_in_window():
    t = np.linspace(0.0, 40.0, 4001)
    y = trapezoid(t, 1.0, 2.0, 3.0, 4.0, 0.5) + trapezoid(t, 20.0, 23.0, 25.0, 30.0)
    assert rise_time(t, y) == pytest.approx(2.4)
    assert fall_time(t, y) == pytest.approx(4.0)
    assert rise_time(t, y, 0.0, 10.0) == pytest.approx(0.8)
