"""Block simulations through the corner's netlists and the parameters fitted to them."""

import re
from pathlib import Path

import numpy as np

from model import fit, spice
from model.fit import FitError

BENCHES = spice.ROOT / "benches"
CLOCK_PERIOD = 4e-9


def header_widths(netlist=spice.ROOT / "netlists" / "header.spice"):
    """Total width of each segment as the header netlist draws it."""
    totals = {}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"xm(\d)\w*\s.*\bw=([\d.]+)", line, re.IGNORECASE)
        if match:
            key = f"m{match.group(1)}"
            totals[key] = totals.get(key, 0.0) + float(match.group(2))
    if set(totals) != {"m1", "m2", "m3"}:
        raise FitError(f"{netlist}: segments {sorted(totals)}, expected m1, m2 and m3")
    return totals


def bus_resistance(core=spice.ROOT / "netlists" / "artrise_core.spice"):
    """The header buses' resistance that the core netlist carries from the drawn layout."""
    values = {}
    for line in Path(core).read_text().splitlines():
        match = re.match(r"(rbd|rbv)\s+\S+\s+\S+\s+([\d.eE+-]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if set(values) != {"rbd", "rbv"} or values["rbd"] != values["rbv"]:
        raise FitError(f"{core}: bus resistors {values}, expected rbd and rbv of one value")
    return values["rbd"]


def simulate(corner, deck, outputs, name):
    text = spice.compose(BENCHES / deck, [corner.header, corner.netlist])
    return spice.run(text, corner.folder / "blocks", name, outputs)


def header(corner):
    """Segment laws and gate capacitance of the extracted header."""
    names = [f"header_{segment}.dat" for segment in ("m1", "m2", "m3")] + ["header_gates.dat"]
    paths = simulate(corner, "model_header.sp", names, "header")
    widths = header_widths()
    segments = {}
    gates = fit.load(paths[3], ["v(g1)", "v(g2)", "v(g3)", "ig1", "ig2", "ig3", "isource"])
    t = gates[:, 0]
    for index, segment in enumerate(("m1", "m2", "m3")):
        data = fit.load(paths[index], ["v(vvdd)", "id"])
        vsg = corner.vdd - data[:, 0]
        vsd = corner.vdd - data[:, 1]
        law, error = fit.fit_segment(vsg, vsd, data[:, 2], widths[segment])
        law["w"] = widths[segment]
        gate, gate_current = gates[:, 1 + index], gates[:, 4 + index]
        law["cg"] = fit.gate_capacitance(t, gate, gate_current, widths[segment])

        # source side of the gate charge: the source current less the channel's DC current at
        # VVDD = 0 (the sweep's full drain voltage) for the gate voltage of the moment
        full = np.isclose(data[:, 1], 0.0)
        order = np.argsort(data[full, 0])
        channel = np.interp(gate, data[full, 0][order], data[full, 2][order])
        law["share"] = fit.source_share(t, gate, gate_current, gates[:, 7] - channel)
        law["error"] = error
        segments[segment] = law
    return segments


def sense(corner):
    """Trip points, delays and hysteresis of both detectors, and the reference diode's voltage."""
    path, = simulate(corner, "model_sense.sp", ["sense.dat"], "sense")
    data = fit.load(path, ["v(vvdd)", "v(ms_start)", "v(ms_end)", "v(vbp_nl)", "v(iref)", "v(det_en)"])
    t, vvdd = data[:, 0], data[:, 1]
    enable = edge(t, data[:, 6], corner.vdd / 2, 1, 0)
    enabled = t > enable + 10e-9
    start = fit.fit_detector(t[enabled], vvdd[enabled], data[enabled, 2], corner.vdd)
    end = fit.fit_detector(t[enabled], vvdd[enabled], data[enabled, 3], corner.vdd)
    settled = (t > enable + 10e-9) & (t < enable + 15e-9)
    return {
        "start": start,
        "end": end,
        "iref_volts": float(np.mean(data[settled, 5])),
    }


def bias_current(t, current, edges):
    """Settled current, sink share and start transient of the VDDA current after the enables rise.

    edges holds the rise and fall of det_en and of nl_on, which falls first.
    """
    det_on, nl_on, nl_off, det_off = (edges[key] for key in ("det_on", "nl_on", "nl_off", "det_off"))
    settled = (t > det_off - 10e-9) & (t < det_off - 0.5e-9)
    sinking = (t > nl_off - 10e-9) & (t < nl_off - 0.5e-9)
    idd = float(np.mean(current[settled]))
    isink = float(np.mean(current[sinking])) - idd
    if isink < 1e-6:
        raise FitError(f"the sinks draw {1e6 * isink:.3g} uA with nl_on")

    # the sinks' share of the current, a first-order step each way from the edges of nl_on
    rise_window = (t >= nl_on) & (t < nl_on + 10e-9)
    rise = fit.fit_first_order(t[rise_window] - nl_on, (current[rise_window] - idd) / isink, True)
    fall_window = (t >= nl_off) & (t < det_off - 0.5e-9)
    fall = fit.fit_first_order(t[fall_window] - nl_off, (current[fall_window] - idd) / isink, False)
    share = 1 - np.exp(-np.maximum(t - nl_on, 0) / rise)

    # The bias wakes where its current first leaves zero. The enables' edges couple into VDDA
    # before det_en reaches half way, and that part is dropped, since the delay cannot be negative.
    early = (t >= det_on - 1e-9) & (t < det_on + 3e-9)
    moved = t[early][np.abs(current[early]) > 0.1 * idd]
    if moved.size == 0:
        raise FitError("the VDDA current never leaves zero after det_en")
    delay = max(float(moved[0]) - det_on, 1e-11)
    begun = det_on + delay
    shape = (t >= begun) & (t < begun + 4.5e-9)
    amplitudes = fit.fit_start_shape(t[shape] - begun, current[shape] - idd - isink * share[shape])
    return {"delay": delay, "idd": idd, "isink": isink, "sink_rise": rise, "sink_fall": fall,
            **{f"a{k}": a for k, a in enumerate(amplitudes)}}


def pin_capacitance(t, voltage, current, vdd):
    """Charge that a pin draws over its first rising edge, per volt of swing."""
    rising = edge(t, voltage, vdd / 2, 1, 0)
    window = (t > rising - 1e-9) & (t < rising + 3e-9)
    return max(float(np.trapezoid(current[window], t[window])) / vdd, 0.0)


def edge(t, y, level, direction, after):
    times, directions = fit.crossings(t, y, level)
    chosen = times[(directions == direction) & (times > after)]
    if chosen.size == 0:
        raise FitError(f"no {'rising' if direction > 0 else 'falling'} edge after {after:.3g} s")
    return float(chosen[0])


def drivers(corner, segments):
    """Gate ramps of the three segments into the header, the start latch timing and the bias current."""
    path, = simulate(corner, "model_drivers.sp", ["drivers.dat"], "drivers")
    # The ramps' lags count from the buffered pins, which the model's parts see, so that the pin
    # buffers' own delay is not counted twice.
    columns = ["v(det_en)", "v(nl_on)", "v(arm)", "v(post_on)", "v(ms_start)",
               "v(xcore.g1)", "v(xcore.vbp_nl)", "v(xcore.g3)", "i_vdda", "i_det", "i_nl"]
    data = fit.load(path, columns)
    t = data[:, 0]
    pins = {name: data[:, 1 + k] for k, name in enumerate(("det", "nl", "arm", "post", "ms_start"))}
    g1, g2, g3 = data[:, 6], data[:, 7], data[:, 8]
    vdd = corner.vdd
    half = vdd / 2
    bands = {key: vdd - segments[key]["vth"] for key in segments}

    arm_first = edge(t, pins["arm"], half, 1, 0)
    arm_first_off = edge(t, pins["arm"], half, -1, arm_first)
    arm_second = edge(t, pins["arm"], half, 1, arm_first_off)
    start_edge = edge(t, pins["ms_start"], half, 1, arm_second)
    nl_on = edge(t, pins["nl"], half, 1, 0)
    nl_off = edge(t, pins["nl"], half, -1, nl_on)
    post_on = edge(t, pins["post"], half, 1, 0)
    post_off = edge(t, pins["post"], half, -1, post_on)

    # M1: on with arm, off at the time limit, and off again by MS_START
    low = (t > arm_first) & (t < arm_first_off)
    g1_turn = float(t[low][np.argmin(g1[low])])
    g1_on, error_on = fit.fit_ramp(t, g1, arm_first, g1_turn, 0.0, bands["m1"])
    g1_off, error_off = fit.fit_ramp(t, g1, g1_turn, arm_first_off, vdd, bands["m1"])
    second = (t > start_edge)
    moved = t[second][np.nonzero(g1[second] > np.interp(start_edge, t, g1) + 0.01)[0]]
    if moved.size == 0:
        raise FitError("M1's gate never rises after MS_START")
    latch_delay = max(float(moved[0]) - start_edge - g1_on["lag"], 1e-11)
    limit = g1_turn - arm_first - latch_delay - g1_on["lag"]
    if limit <= 0:
        raise FitError(f"M1 time limit {limit:.3g} s is not positive")

    # M2: towards vbp_nl along the steps and the sinks, back to VDDA on the park
    settled = (t > nl_on + 10e-9) & (t < arm_first_off)
    g2_level = float(np.mean(g2[settled]))
    g2_on, error2_on = fit.fit_ramp(t, g2, nl_on, arm_first_off, g2_level, bands["m2"])
    g2_off, error2_off = fit.fit_ramp(t, g2, nl_off, t[-1], vdd, bands["m2"])

    # M3: on with post_on, off after it
    g3_on, error3_on = fit.fit_ramp(t, g3, post_on, post_off, 0.0, bands["m3"])
    g3_off, error3_off = fit.fit_ramp(t, g3, post_off, t[-1], vdd, bands["m3"])

    # bias current with M2's gate on vbp_nl, and the load of the bias's enables
    det_on = edge(t, pins["det"], half, 1, 0)
    det_off = edge(t, pins["det"], half, -1, det_on)
    edges = {"det_on": det_on, "nl_on": nl_on, "nl_off": nl_off, "det_off": det_off}
    bias = bias_current(t, data[:, 9], edges)
    bias["cen"] = pin_capacitance(t, pins["det"], data[:, 10], vdd)
    bias["cnl"] = pin_capacitance(t, pins["nl"], data[:, 11], vdd)

    return {
        "bias": bias,
        "latch": {"limit": limit, "delay": latch_delay},
        "g1": {"on": g1_on, "off": g1_off, "von": vdd, "vband": segments["m1"]["vth"],
               "error": max(error_on, error_off)},
        "g2": {"on": g2_on, "off": g2_off, "von": vdd - g2_level, "vband": segments["m2"]["vth"],
               "error": max(error2_on, error2_off)},
        "g3": {"on": g3_on, "off": g3_off, "von": vdd, "vband": segments["m3"]["vth"],
               "error": max(error3_on, error3_off)},
    }


def domain(corner):
    """Capacitance, leakage, window current and clocked charge of the gated domain."""
    path, = simulate(corner, "model_domain.sp", ["domain.dat"], "domain")
    data = fit.load(path, ["v(vvdd)", "v(clk)", "v(ready)", "i_dom", "i_clk"])
    t, v, clk, ready, current, clock_current = data.T
    vdd = corner.vdd

    # clock periods, each a point of the ramps or of the held rail
    rising, directions = fit.crossings(t, clk, vdd / 2)
    starts = rising[directions == 1]
    if starts.size < 10:
        raise FitError("domain record has fewer than 10 clock periods")
    period = float(np.median(np.diff(starts)))
    released = edge(t, ready, vdd / 2, 1, 0)
    points = []
    for begin in starts[:-1]:
        window = (t >= begin) & (t < begin + period)
        span = float(v[window][-1] - v[window][0])
        charge = np.trapezoid(current[window], t[window])
        points.append((begin, float(np.mean(v[window])), span / period, charge / period))
    points = np.array(points)
    ramping = points[:, 2] > 0.02e9
    held = (np.abs(points[:, 2]) < 1e6) & (points[:, 1] > 0.95 * vdd)
    idle = held & (points[:, 0] + period < released)
    running = held & (points[:, 0] > released + period)
    if ramping.sum() < 6 or idle.sum() < 2 or running.sum() < 4:
        raise FitError("domain record lacks ramps, idle periods or running periods")

    rail = np.concatenate([points[ramping, 1], points[idle, 1]])
    rate = np.concatenate([points[ramping, 2], np.zeros(idle.sum())])
    mean_current = np.concatenate([points[ramping, 3], points[idle, 3]])
    c0, c1, static = fit.fit_domain_charge(rail, rate, mean_current)

    def clock_share(rail_level, vclk):
        passes = 0.5 * (1 + np.tanh((rail_level - vclk) / 0.05))
        return passes * (rail_level / vdd) * 2 / period

    static_fit, static_error = fit.fit_domain_static(rail, static, clock_share)
    run_current = float(np.mean(points[running, 3]))
    idle_current = float(np.mean(points[idle, 3]))
    qrun = max(run_current - idle_current, 0.0) * period / 2

    # clock input charge per rising edge
    charges = [np.trapezoid(clock_current[(t >= s - 0.2e-9) & (t < s + period / 2 - 0.2e-9)],
                            t[(t >= s - 0.2e-9) & (t < s + period / 2 - 0.2e-9)]) for s in starts[1:-1]]
    cin = float(np.median(charges)) / vdd

    # clock edge at the domain's pin, 10% to 90% over 2.2 time constants
    low = fit.crossings(t, clk, 0.1 * vdd)
    high = fit.crossings(t, clk, 0.9 * vdd)
    first_low = low[0][low[1] == 1]
    first_high = high[0][high[1] == 1]
    count = min(first_low.size, first_high.size)
    if count < 2:
        raise FitError("domain record has no clean clock edges")
    tedge = float(np.median(first_high[:count] - first_low[:count])) / 2.2
    return dict(c0=c0, c1=c1, qrun=qrun, cin=max(cin, 0.0), tedge=tedge, vnom=vdd, period=period,
                run_current=run_current, idle_current=idle_current, static_error=static_error,
                **static_fit)
