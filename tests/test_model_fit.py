import numpy as np
import pytest

from model import fit
from model.fit import FitError


def write_table(path, names, columns):
    header = " ".join(names)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


# segment law

def test_segment_fit_recovers_its_own_law():
    truth = [0.75, 9e-5, 1.6, 0.8, 0.2, 0.05]
    vsg, vsd = (a.ravel() for a in np.meshgrid(np.arange(0, 1.81, 0.05), np.arange(0, 1.81, 0.1)))
    current = fit.segment_current(truth, vsg, vsd, 5.0)
    law, error = fit.fit_segment(vsg, vsd, current, 5.0)
    assert error < 0.01
    assert law["vth"] == pytest.approx(0.75, abs=0.02)
    on = fit.segment_current([law[name] for name in fit.SEGMENT_NAMES], 1.5, 1.0, 5.0)
    assert on == pytest.approx(fit.segment_current(truth, 1.5, 1.0, 5.0), rel=0.02)


def test_segment_current_scales_with_width_and_saturates():
    law = [0.7, 1e-4, 1.5, 1.0, 0.0, 0.04]
    assert fit.segment_current(law, 1.5, 1.5, 10.0) == pytest.approx(2 * fit.segment_current(law, 1.5, 1.5, 5.0))
    assert fit.segment_current(law, 1.5, 0.05, 5.0) < fit.segment_current(law, 1.5, 1.5, 5.0)


def test_segment_fit_refuses_a_record_without_current():
    vsg = np.linspace(0, 1.8, 40)
    with pytest.raises(FitError):
        fit.fit_segment(vsg, vsg, np.zeros_like(vsg), 5.0)


def test_gate_capacitance_from_a_known_charge():
    t = np.linspace(0, 10e-9, 1001)
    v = np.interp(t, [0, 2e-9, 4e-9, 10e-9], [1.8, 1.8, 0.0, 0.0])
    current = 2e-12 * np.gradient(v, t)
    assert fit.gate_capacitance(t, v, current, 4.0) == pytest.approx(0.5e-12, rel=0.01)


# detectors

def detector_record(trip, delay, hysteresis, slopes, vdd=1.8):
    """Input ramps up and down at each slope, and an ideal detector's output on them."""
    t = np.arange(0, 400e-9, 5e-12)
    corners_t, corners_v, now = [0.0], [0.2], 10e-9
    corners_t.append(now)
    corners_v.append(0.2)
    for slope in slopes:
        for target in (vdd, 0.2):
            now += abs(target - corners_v[-1]) / slope
            corners_t.append(now)
            corners_v.append(target)
            now += 10e-9
            corners_t.append(now)
            corners_v.append(target)
    vin = np.interp(t, corners_t, corners_v)
    out = np.zeros_like(t)
    state = 0
    pending = None
    for k in range(1, t.size):
        level = trip - hysteresis if state else trip
        wanted = 1 if vin[k] > level else 0
        if wanted != state and pending is None:
            pending = (t[k] + delay, wanted)
        if pending and t[k] >= pending[0]:
            state = pending[1]
            pending = None
        out[k] = state * vdd
    return t, vin, out


def test_detector_fit_separates_trip_point_and_delay():
    t, vin, out = detector_record(0.8, 1.5e-9, 0.04, (0.05e9, 0.1e9, 0.2e9))
    result = fit.fit_detector(t, vin, out, 1.8)
    assert result["trip_rise"] == pytest.approx(0.8, abs=0.003)
    assert result["delay_rise"] == pytest.approx(1.5e-9, rel=0.03)
    assert result["hyst"] == pytest.approx(0.04, abs=0.004)


def test_detector_fit_hysteresis_sign_follows_the_edges():
    t, vin, out = detector_record(1.4, 1e-9, 0.03, (0.05e9, 0.2e9))
    result = fit.fit_detector(t, vin, out, 1.8)
    assert result["trip_rise"] > result["trip_fall"]
    assert result["trip_fall"] == pytest.approx(1.37, abs=0.004)


def test_detector_fit_needs_two_edges_each_way():
    t, vin, out = detector_record(0.8, 1e-9, 0.03, (0.1e9,))
    with pytest.raises(FitError):
        fit.fit_detector(t, vin, out, 1.8)


# gate ramps and pulses

def test_ramp_fit_recovers_slope_and_time_constant():
    t = np.arange(0, 40e-9, 10e-12)
    edge, lag, band_edge = 2e-9, 0.3e-9, 1.0
    wave = fit.simulate_ramp(t[t >= edge + lag] - edge - lag, 1.8, 0.0, band_edge, 0.8e9, 0.2e9, 3e-9, True)[0]
    v = np.concatenate([np.full((t < edge + lag).sum(), 1.8), wave])
    result, error = fit.fit_ramp(t, v, edge, t[-1], 0.0, band_edge)
    assert result["lag"] == pytest.approx(lag, abs=0.05e-9)
    assert result["slope_dead"] == pytest.approx(0.8e9, rel=0.1)
    assert result["tau"] == pytest.approx(3e-9, rel=0.15)
    assert error < 0.02


def test_ramp_fit_refuses_a_gate_that_never_moves():
    t = np.arange(0, 20e-9, 10e-12)
    with pytest.raises(FitError):
        fit.fit_ramp(t, np.full_like(t, 1.8), 1e-9, t[-1], 0.0, 1.0)


def test_first_order_fit_recovers_its_time_constant():
    since = np.arange(0, 20e-9, 10e-12)
    rising = 1 - np.exp(-since / 0.8e-9)
    assert fit.fit_first_order(since, rising, True) == pytest.approx(0.8e-9, rel=0.03)
    assert fit.fit_first_order(since, 1 - rising, False) == pytest.approx(0.8e-9, rel=0.03)


def test_start_shape_reproduces_a_dip_and_a_bump():
    since = np.arange(0, 4.5e-9, 10e-12)
    excess = 200e-6 * np.exp(-((since - 0.3e-9) / 0.2e-9) ** 2) - 80e-6 * np.exp(-((since - 1.2e-9) / 0.3e-9) ** 2)
    amplitudes = fit.fit_start_shape(since, excess)
    assert len(amplitudes) == 16
    centres = 0.25e-9 * np.arange(16)
    rebuilt = np.exp(-(((since[:, None] - centres[None, :]) / 0.25e-9) ** 2)) @ np.array(amplitudes)
    assert np.max(np.abs(rebuilt - excess)) < 0.15 * excess.max()
    assert np.argmax(rebuilt) == pytest.approx(np.argmax(excess), abs=5)
    assert rebuilt[np.argmin(excess)] < -60e-6


def test_start_shape_refuses_a_short_record():
    with pytest.raises(FitError):
        fit.fit_start_shape(np.arange(10) * 1e-10, np.zeros(10))


# domain

def test_domain_charge_separates_capacitance_from_static_current():
    v = np.concatenate([np.linspace(0.1, 1.7, 9), np.linspace(0.1, 1.7, 5), [1.8, 1.8]])
    rate = np.concatenate([np.full(9, 0.05e9), np.full(5, 0.1e9), [0.0, 0.0]])
    static = 20e-6 * v / 1.8
    current = 20e-12 * rate + static
    c0, c1, remainder = fit.fit_domain_charge(v, rate, current)
    assert c0 == pytest.approx(20e-12, rel=0.01)
    assert remainder == pytest.approx(static, abs=1e-7)


# records

def test_load_reads_named_columns(tmp_path):
    path = write_table(tmp_path / "a.dat", ["time", "v(a)", "i_b"], [np.arange(5.0), np.ones(5), np.zeros(5)])
    assert fit.load(path, ["v(a)", "i_b"]).shape == (5, 3)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1 nan\n", "time v(b)\n0 1\n1 2\n"])
def test_load_refuses_garbled_records(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(FitError):
        fit.load(path, ["v(a)"])


def test_load_refuses_a_missing_record(tmp_path):
    with pytest.raises(FitError):
        fit.load(tmp_path / "none.dat", ["v(a)"])
