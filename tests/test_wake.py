"""Wake bench figures and the rail plot."""

import os
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import plot, wake
from measure.prbs import prbs7_sequence
from measure.waveform import Table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 1.8
PERIOD = 4e-9
NS = 1e-9


def ramp(t, times, values):
    return np.interp(t, np.asarray(times) * NS, values)


def synthetic_wake(ready_at=58.0, rail_full_at=50.0, end=200.0, m1_height=1e-3,
                   m1_off_at=30.0, ref2_level=1.4, rail_droop_at=None, bits=None):
    """A wake record with known figures, on an uneven time grid.

    Wake rises at 20 ns, det_en at 22 ns and post_on at 49 ns. M2 ramps to 1.5 mA from 22 to 26 ns, M1
    to 1 mA from 24 to 28 ns and off in 5 ns from m1_off_at, M3 to 5 mA from 50 to 53 ns.
    VVDD - VGND ramps from 22 ns to full at rail_full_at and dips 12 mV at 55 ns.
    REF2 holds ref2_level. ms_end rises at 33 ns, ready at ready_at.
    """
    t = np.unique(np.concatenate((
        np.arange(0.0, 40.0, 0.02), np.arange(40.0, 60.0, 0.005), np.arange(60.0, end, 0.02),
        [end]))) * NS

    def edge(at):
        return ramp(t, [0, at - 0.05, at + 0.05, end], [0, 0, VDD, VDD])

    columns = {"time": t}
    columns["wake"] = edge(20.0)
    columns["det_en"] = edge(22.0)
    columns["post_on"] = edge(49.0)
    columns["ms_start"] = edge(29.0)
    columns["ms_end"] = edge(33.0)
    columns["ref2"] = np.full_like(t, ref2_level)
    columns["ready"] = edge(ready_at) if ready_at is not None else np.zeros_like(t)

    phase = np.mod(t, PERIOD)
    columns["clk"] = VDD * np.interp(phase, [0, 0.1 * NS, 2 * NS, 2.1 * NS, PERIOD], [0, 1, 1, 0, 0])

    # rails: VGND rings 40 mV pp inside the window, VDDL 60 mV pp, larger upsets outside it
    ring = np.sin(2 * np.pi * 763e6 * t)
    inside = (t > 30 * NS) & (t < 40 * NS)
    vgnd = 2e-3 + 0.020 * ring * inside + 0.050 * ring * ((t > 5 * NS) & (t < 10 * NS))
    vddl = VDD - 4e-3 + 0.030 * ring * inside + 0.100 * ring * ((t > 150 * NS) & (t < 160 * NS))
    rail = ramp(t, [0, 22, rail_full_at, end], [0, 0, VDD, VDD])
    rail -= ramp(t, [0, 54.5, 55, 55.5, end], [0, 0, 0.012, 0, 0])
    if rail_droop_at is not None:
        rail -= ramp(t, [0, rail_droop_at, rail_droop_at + 1, end], [0, 0, 0.2, 0.2])
    columns["vgnd"] = vgnd
    columns["vddl"] = vddl
    columns["vvdd"] = rail + vgnd

    # segment currents and bias
    columns["i_m1"] = m1_height * ramp(
        t, [0, 24, 28, m1_off_at, m1_off_at + 5, end], [0, 0, 1, 1, 0, 0])
    columns["i_m2"] = 1.5e-3 * ramp(t, [0, 22, 26, 60, 60.5, end], [0, 0, 1, 1, 0, 0])
    columns["i_m3"] = 5e-3 * ramp(t, [0, 50, 53, 54, 60, end], [0, 0, 1, 1, 0.02, 0.02])
    columns["i_hdr"] = columns["i_m1"] + columns["i_m2"] + columns["i_m3"]
    stop_bias = ready_at if ready_at is not None else end
    columns["i_vdda"] = np.where(t < 20 * NS, 0.0, np.where(t < 40 * NS, 100e-6, 160e-6))
    columns["i_vdda"] = np.where(t > stop_bias * NS, 0.0, columns["i_vdda"])

    # domain output, shifting 0.3 ns after each rising clk edge once ready is up
    prbs = np.zeros_like(t)
    if ready_at is not None:
        stream = prbs7_sequence() if bits is None else bits
        first = np.ceil(ready_at * NS / PERIOD) * PERIOD
        index = np.floor((t - first - 0.3 * NS) / PERIOD).astype(int)
        valid = (index >= 0) & (index < len(stream))
        prbs[valid] = VDD * np.asarray(stream)[index[valid]]
    columns["prbs"] = prbs

    return {name: columns[name] for name in wake.COLUMNS}


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="% .8e", delimiter="  ", header=header.rstrip(), comments="")
    return path


def to_table(columns):
    names = list(columns)
    return Table(names, np.column_stack([columns[name] for name in names]))


def figures_of(columns, vdd=VDD):
    return wake.measure(to_table(columns), vdd)[0]


# wake time

def test_wake_time_when_ready_comes_last():
    columns = synthetic_wake(ready_at=58.0, rail_full_at=50.0)
    rail = columns["vvdd"] - columns["vgnd"]
    elapsed = wake.wake_time(columns["time"], columns["wake"], columns["ready"], rail, VDD)
    assert elapsed == pytest.approx(38.0 * NS, abs=0.01 * NS)


def test_wake_time_when_rail_comes_last():
    columns = synthetic_wake(ready_at=45.0, rail_full_at=50.0)
    rail = columns["vvdd"] - columns["vgnd"]
    elapsed = wake.wake_time(columns["time"], columns["wake"], columns["ready"], rail, VDD)
    assert elapsed == pytest.approx((22.0 + 0.95 * 28.0 - 20.0) * NS, abs=0.01 * NS)


def test_wake_time_needs_ready_and_rail():
    columns = synthetic_wake(ready_at=None)
    rail = columns["vvdd"] - columns["vgnd"]
    t = columns["time"]
    assert wake.wake_time(t, columns["wake"], columns["ready"], rail, VDD) is None
    columns = synthetic_wake(rail_droop_at=150.0)
    rail = columns["vvdd"] - columns["vgnd"]
    assert wake.wake_time(t, columns["wake"], columns["ready"], rail, VDD) is None


# whole record

def test_figures_of_a_good_wake():
    figures = figures_of(synthetic_wake())
    assert figures["woke"] == 1
    assert figures["vgnd_pp_mv"] == pytest.approx(40.0, rel=0.01)
    assert figures["vddl_pp_mv"] == pytest.approx(60.0, rel=0.01)
    assert figures["vvdd_dip_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["wake_ns"] == pytest.approx(38.0, abs=0.01)
    assert figures["bias_ua"] == pytest.approx((100 * 20 + 160 * 18) / 38, rel=2e-3)
    assert figures["m2_settle_ns"] == pytest.approx(3.6, abs=0.01)
    assert figures["i1_rise_ns"] == pytest.approx(3.2, abs=0.01)
    assert figures["i1_fall_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["i2_rise_ns"] == pytest.approx(3.2, abs=0.01)
    assert figures["i3_rise_ns"] == pytest.approx(2.4, abs=0.01)
    assert figures["vvdd_at_m1_off_mv"] == pytest.approx(1e3 * VDD * 12.5 / 28, abs=0.5)
    assert figures["i1_at_ms_end_ua"] == pytest.approx(400.0, abs=0.5)
    assert figures["i1_at_ref2_ua"] == pytest.approx(0.0, abs=0.5)


def header_edges(up_ns, down_ns, height=2e-3):
    """Synthetic wake whose header current rises over up_ns at 30 ns and falls over down_ns at 45 ns."""
    columns = synthetic_wake()
    columns["i_hdr"] = height * ramp(
        columns["time"], [0, 30, 30 + up_ns, 45, 45 + down_ns, 200], [0, 0, 1, 1, 0, 0])
    return columns


@pytest.mark.parametrize("up_ns, down_ns", [(4.0, 2.0), (2.0, 4.0)])
def test_header_slope_is_the_steeper_edge_of_either_sign(up_ns, down_ns):
    assert figures_of(header_edges(up_ns, down_ns))["hdr_didt_ma_ns"] == pytest.approx(1.0, rel=0.01)


def test_header_slope_scales_with_the_current():
    assert figures_of(header_edges(4.0, 2.0, 4e-3))["hdr_didt_ma_ns"] == pytest.approx(2.0, rel=0.01)


def test_header_slope_is_smoothed_over_half_a_nanosecond():
    # a 0.1 ns step of 1 mA reads as 1 mA over the 0.5 ns window, not 10 mA/ns
    columns = header_edges(0.1, 10.0, 1e-3)
    assert figures_of(columns)["hdr_didt_ma_ns"] == pytest.approx(2.0, rel=0.03)


def lane_edges(header_ma_ns, vdda_ma_ns):
    """Header and VDDA currents that ramp at the given slopes from 30 to 32 ns, VDDA quiet otherwise."""
    columns = synthetic_wake()
    t = columns["time"]
    columns["i_hdr"] = 1e-3 * ramp(t, [0, 30, 32, 200], [1, 1, 1 + 2 * header_ma_ns, 1 + 2 * header_ma_ns])
    columns["i_vdda"] = 1e-3 * ramp(t, [0, 30, 32, 200], [0.5, 0.5, 0.5 + 2 * vdda_ma_ns, 0.5 + 2 * vdda_ma_ns])
    return columns


@pytest.mark.parametrize("header, vdda", [(0.3, 0.1), (0.1, 0.3)])
def test_lane_slope_adds_the_vdda_current(header, vdda):
    figures = figures_of(lane_edges(header, vdda))
    assert figures["lane_didt_ma_ns"] == pytest.approx(header + vdda, rel=0.01)
    assert figures["hdr_didt_ma_ns"] == pytest.approx(header, rel=0.01)


def test_lane_slope_keeps_the_sign_of_each_current():
    # the bias falling while the header rises is a smaller change of the lane's current
    figures = figures_of(lane_edges(0.4, -0.1))
    assert figures["lane_didt_ma_ns"] == pytest.approx(0.3, rel=0.01)
    figures = figures_of(lane_edges(-0.4, -0.1))
    assert figures["lane_didt_ma_ns"] == pytest.approx(0.5, rel=0.01)


def test_lane_slope_of_a_vdda_step_is_smoothed():
    # a 0.4 mA step of the bias in 0.05 ns reads as 0.4 mA over the 0.5 ns window
    columns = lane_edges(0.0, 0.0)
    columns["i_vdda"] = columns["i_vdda"] + 0.4e-3 * ramp(columns["time"], [0, 35, 35.05, 200], [0, 0, 1, 1])
    assert figures_of(columns)["lane_didt_ma_ns"] == pytest.approx(0.8, rel=0.03)


@pytest.mark.parametrize("rise_ns", [3.0, 6.0])
def test_m3_rise_over_its_takeover(rise_ns):
    columns = synthetic_wake(ready_at=62.0)
    columns["i_m3"] = 5e-3 * ramp(columns["time"], [0, 50, 50 + rise_ns, 200], [0, 0, 1, 1])
    assert figures_of(columns)["i3_rise_ns"] == pytest.approx(0.8 * rise_ns, abs=0.01)


def test_m3_rise_ignores_the_domain_after_ready():
    # the domain's first edge after ready is larger and far faster than the takeover
    columns = synthetic_wake()
    columns["i_m3"] = columns["i_m3"] + 8e-3 * ramp(columns["time"], [0, 62, 62.2, 62.4, 200], [0, 0, 1, 0, 0])
    assert figures_of(columns)["i3_rise_ns"] == pytest.approx(2.4, abs=0.01)


def test_m3_rise_starts_at_post_on():
    columns = synthetic_wake()
    columns["i_m3"] = columns["i_m3"] + 8e-3 * ramp(columns["time"], [0, 40, 40.2, 40.4, 200], [0, 0, 1, 0, 0])
    assert figures_of(columns)["i3_rise_ns"] == pytest.approx(2.4, abs=0.01)


def test_no_post_on_edge_prints_no_m3_rise():
    columns = synthetic_wake()
    columns["post_on"] = np.zeros_like(columns["time"])
    figures = figures_of(columns)
    assert "i3_rise_ns" not in figures
    assert "i2_rise_ns" in figures


def test_missing_post_on_column_fails(tmp_path):
    columns = synthetic_wake()
    del columns["post_on"]
    record = write_record(tmp_path / "wake.dat", columns)
    result = run_wake("--file", str(record), "--vdd", "1.8")
    assert result.returncode == 1
    assert "post_on" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("first, second", [(500e-6, 300e-6), (300e-6, 500e-6)])
def test_bias_peak_takes_the_larger_burst(first, second):
    # 1 ns bursts on 100 uA, 10 ns apart: the larger adds a fifth of its height to the 5 ns mean
    columns = synthetic_wake()
    t = columns["time"]
    base = np.where((t >= 20 * NS) & (t <= 58 * NS), 100e-6, 0.0)
    burst = first * ((t > 25 * NS) & (t < 26 * NS)) + second * ((t > 40 * NS) & (t < 41 * NS))
    columns["i_vdda"] = base + burst
    figures = figures_of(columns)
    assert figures["bias_peak_ua"] == pytest.approx(100 + 500 / 5, rel=0.03)
    assert figures["bias_ua"] == pytest.approx(100 + 800 / 38, rel=0.01)


def test_m1_current_when_the_rail_passes_ref2():
    # VGND lifts 48 mV from 36 to 40 ns, so VVDD - VGND meets REF2 - VGND at 1.35 V (43 ns)
    columns = synthetic_wake(m1_off_at=41.0)
    lift = ramp(columns["time"], [0, 36, 40, 200], [0, 0, 0.048, 0.048])
    columns["vgnd"] = columns["vgnd"] + lift
    columns["vvdd"] = columns["vvdd"] + lift
    figures = figures_of(columns)
    assert figures["i1_at_ref2_ua"] == pytest.approx(600.0, abs=0.5)
    assert figures["i1_at_ms_end_ua"] == pytest.approx(1000.0, abs=0.5)


def test_m1_off_before_the_rail_passes_ref2():
    figures = figures_of(synthetic_wake(m1_off_at=36.0))
    assert figures["i1_at_ref2_ua"] == pytest.approx(0.0, abs=0.5)
    assert figures["i1_at_ms_end_ua"] == pytest.approx(1000.0, abs=0.5)


def test_rail_below_ref2_gives_no_m1_current():
    figures = figures_of(synthetic_wake(ref2_level=1.85))
    assert "i1_at_ref2_ua" not in figures
    assert figures["i1_at_ms_end_ua"] == pytest.approx(400.0, abs=0.5)

    columns = synthetic_wake()
    columns["wake"] = np.zeros_like(columns["time"])
    assert "i1_at_ref2_ua" not in figures_of(columns)


def test_window_ends_20_ns_after_ready():
    figures = figures_of(synthetic_wake(ready_at=125.0))
    assert figures["vddl_pp_mv"] == pytest.approx(60.0, rel=0.01)
    figures = figures_of(synthetic_wake(ready_at=140.0))
    assert figures["vddl_pp_mv"] == pytest.approx(200.0, rel=0.01)


def test_no_ready_measures_to_the_end():
    figures = figures_of(synthetic_wake(ready_at=None))
    assert figures["woke"] == 0
    assert "wake_ns" not in figures
    assert figures["vddl_pp_mv"] == pytest.approx(200.0, rel=0.01)
    assert figures["vgnd_pp_mv"] == pytest.approx(40.0, rel=0.01)
    assert figures["bias_ua"] == pytest.approx((100 * 20 + 160 * 160) / 180, rel=2e-3)


def test_early_ready_does_not_wake():
    figures = figures_of(synthetic_wake(ready_at=45.0))
    assert figures["woke"] == 0
    assert figures["wake_ns"] == pytest.approx(28.6, abs=0.01)


def test_rail_droop_after_ready_does_not_wake():
    figures = figures_of(synthetic_wake(rail_droop_at=150.0))
    assert figures["woke"] == 0


def test_wrong_sequence_does_not_wake():
    bits = prbs7_sequence().copy()
    bits[20] ^= 1
    assert figures_of(synthetic_wake(bits=bits))["woke"] == 0
    assert figures_of(synthetic_wake(bits=np.ones(127, dtype=np.uint8)))["woke"] == 0


def test_short_record_does_not_wake():
    assert figures_of(synthetic_wake(end=190.0))["woke"] == 1
    assert figures_of(synthetic_wake(end=186.0))["woke"] == 0


def test_quiet_segment_prints_no_edges():
    figures = figures_of(synthetic_wake(m1_height=5e-6))
    for name in ("i1_rise_ns", "i1_fall_ns", "vvdd_at_m1_off_mv"):
        assert name not in figures
    assert "i2_rise_ns" in figures


def test_rail_is_judged_against_the_given_supply():
    columns = synthetic_wake()
    figures = figures_of(columns, vdd=1.98)
    assert figures["woke"] == 0
    assert "wake_ns" not in figures

    columns["vvdd"] = columns["vvdd"] * 1.1
    figures = figures_of(columns, vdd=1.98)
    assert figures["woke"] == 1
    assert figures["wake_ns"] == pytest.approx(38.0, abs=0.01)


# a second wake after a sleep from ACTIVE

def two_wakes(first_dip_mv=0.0, second_dip_mv=0.0, asleep_dip_mv=0.0, second_ready_at=178.0):
    """Wake at 20 ns, ready at 58 ns, sleep from 100 to 150 ns, ready again at second_ready_at.

    The rail is full from 50 ns on and dips by the given depths at 55 ns (first wake), 120 ns
    (asleep) and 170 ns (second wake). VDDL rings 200 mV pp from 150 to 160 ns.
    """
    columns = synthetic_wake(end=400.0)
    t = columns["time"]
    columns["wake"] = ramp(t, [0, 19.95, 20.05, 99.95, 100.05, 149.95, 150.05, 400],
                           [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    ready = [0, 57.95, 58.05, 101.95, 102.05]
    levels = [0, 0, VDD, VDD, 0]
    if second_ready_at is not None:
        ready += [second_ready_at - 0.05, second_ready_at + 0.05]
        levels += [0, VDD]
    columns["ready"] = ramp(t, ready + [400], levels + [levels[-1]])

    rail = ramp(t, [0, 22, 50, 400], [0, 0, VDD, VDD])
    for at, depth in ((55.0, first_dip_mv), (120.0, asleep_dip_mv), (170.0, second_dip_mv)):
        rail -= ramp(t, [0, at - 0.5, at, at + 0.5, 400], [0, 0, 1e-3 * depth, 0, 0])
    columns["vvdd"] = rail + columns["vgnd"]

    # the domain runs from each ready and is held in reset while asleep
    prbs = np.zeros_like(t)
    stream = prbs7_sequence()
    for ready_at, stop in ((58.0, 102.0), (second_ready_at, 400.0)):
        if ready_at is None:
            continue
        first = np.ceil(ready_at * NS / PERIOD) * PERIOD
        index = np.floor((t - first - 0.3 * NS) / PERIOD).astype(int)
        valid = (index >= 0) & (t < stop * NS)
        prbs[valid] = VDD * stream[index[valid] % stream.size]
    columns["prbs"] = prbs
    return columns


def test_dip_of_the_second_wake_is_caught():
    figures = figures_of(two_wakes(second_dip_mv=25.0))
    assert figures["last_vvdd_dip_mv"] == pytest.approx(25.0, abs=0.05)
    assert figures["vvdd_dip_mv"] == pytest.approx(0.0, abs=0.05)


def test_dip_of_the_first_wake_is_not_counted_in_the_second():
    figures = figures_of(two_wakes(first_dip_mv=25.0))
    assert figures["last_vvdd_dip_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["vvdd_dip_mv"] == pytest.approx(25.0, abs=0.05)


def test_fall_while_asleep_is_in_neither_wake():
    figures = figures_of(two_wakes(asleep_dip_mv=25.0, second_dip_mv=8.0))
    assert figures["last_vvdd_dip_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["vvdd_dip_mv"] == pytest.approx(0.0, abs=0.05)


def test_second_wake_window_and_time():
    figures = figures_of(two_wakes())
    assert figures["last_woke"] == 1
    assert figures["last_wake_ns"] == pytest.approx(28.0, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(38.0, abs=0.01)
    # VDDL's 200 mV ring at 150 to 160 ns falls in the second window only
    assert figures["last_vddl_pp_mv"] == pytest.approx(200.0, rel=0.01)
    assert figures["vddl_pp_mv"] == pytest.approx(60.0, rel=0.01)
    assert figures["last_vgnd_pp_mv"] == pytest.approx(0.0, abs=0.01)


def test_second_wake_without_ready_does_not_wake():
    figures = figures_of(two_wakes(second_ready_at=None))
    assert figures["last_woke"] == 0
    assert "last_wake_ns" not in figures


def test_one_wake_prints_no_second_wake():
    figures = figures_of(synthetic_wake())
    assert not [name for name in figures if name.startswith("last_")]


# command line

def run_wake(*arguments, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_VDD", None)
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "measure.wake", *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_command_reads_the_signoff_folder(tmp_path):
    write_record(tmp_path / "wake.dat", synthetic_wake())
    result = run_wake(environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["woke"] == 1
    assert figures["wake_ns"] == pytest.approx(38.0, abs=0.01)
    assert figures["vgnd_pp_mv"] == pytest.approx(40.0, rel=0.01)
    names = list(figures)
    assert names.index("i1_at_ref2_ua") == names.index("i1_at_ms_end_ua") + 1


def test_command_prints_no_m1_current_without_the_ref2_crossing(tmp_path):
    write_record(tmp_path / "wake.dat", synthetic_wake(ref2_level=1.85))
    result = run_wake("--file", str(tmp_path / "wake.dat"), "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert "i1_at_ms_end_ua = " in result.stdout
    assert "i1_at_ref2_ua" not in result.stdout


def test_command_without_ready_exits_zero(tmp_path):
    write_record(tmp_path / "wake.dat", synthetic_wake(ready_at=None))
    result = run_wake("--file", str(tmp_path / "wake.dat"), "--vdd", "1.8")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["woke"] == 0
    assert "wake_ns" not in figures


def test_asleep_record_is_readable(capsys):
    assert wake.main(["--file", str(CASES / "wake_asleep.dat"), "--vdd", "1.8"]) == 0
    assert "woke = 0" in capsys.readouterr().out


@pytest.mark.parametrize("case", [
    "wake_empty.dat", "wake_header_only.dat", "wake_truncated.dat", "wake_garbled.dat",
    "wake_nan.dat", "wake_time_backwards.dat", "wake_missing_column.dat", "absent.dat",
])
def test_unreadable_records_exit_nonzero(case, capsys):
    assert wake.main(["--file", str(CASES / case), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "measure.wake" in captured.err


@pytest.mark.parametrize("vdd", ["", "1.8V", "-1.8", "nan"])
def test_bad_supply_exits_nonzero(vdd, capsys):
    assert wake.main(["--file", str(CASES / "wake_asleep.dat"), "--vdd", vdd]) == 1


def test_no_input_exits_nonzero():
    result = run_wake()
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


# plot

def test_plot_writes_a_png(tmp_path):
    record = write_record(tmp_path / "wake.dat", synthetic_wake(end=100.0))
    output = tmp_path / "rails.png"
    assert plot.main([str(record), str(output), "--vdd", "1.8"]) == 0
    header = output.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert (width, height) == (800, 500)


def test_plot_rejects_a_bad_record(tmp_path):
    output = tmp_path / "rails.png"
    assert plot.main([str(tmp_path / "absent.dat"), str(output), "--vdd", "1.8"]) == 1
    assert plot.main([str(CASES / "wake_garbled.dat"), str(output), "--vdd", "1.8"]) == 1
    assert not output.exists()
