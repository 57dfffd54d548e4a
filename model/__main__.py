"""Fits the model at the corner that signoff sets, runs it and the transistors, and prints figures."""

import json
import sys

from measure.waveform import WaveformError
from model import blocks, cards, spice
from model.fit import FitError
from model.lane import run_model, run_transistors


def fitted_parameters(corner):
    segments = blocks.header(corner)
    sense = blocks.sense(corner)
    drivers = blocks.drivers(corner, segments)
    domain = blocks.domain(corner)
    return {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "rbus": blocks.bus_resistance(),
            "segments": segments, "sense": sense, "drivers": drivers, "domain": domain}


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def main():
    try:
        corner = spice.Corner()
        parameters = fitted_parameters(corner)
        (corner.folder / "model_params.json").write_text(json.dumps(parameters, indent=1))
        card_file = corner.folder / "model_cards.spice"
        card_file.write_text(cards.cards(parameters, corner.vdd))

        start, end = parameters["sense"]["start"], parameters["sense"]["end"]
        print(f"fit_ms_start_mv = {1e3 * start['trip_rise']:.1f}")
        print(f"fit_ms_end_mv = {1e3 * end['trip_rise']:.1f}")
        print(f"fit_trip_gap_mv = {1e3 * (end['trip_rise'] - start['trip_rise']):.1f}")
        print(f"fit_hysteresis_start_mv = {1e3 * start['hyst']:.1f}")
        print(f"fit_hysteresis_end_mv = {1e3 * end['hyst']:.1f}")
        print(f"fit_delay_start_ns = {1e9 * start['delay_rise']:.3f}")
        print(f"fit_delay_end_ns = {1e9 * end['delay_rise']:.3f}")
        sys.stdout.flush()

        model = run_model(corner, card_file)
        transistors = run_transistors(corner)
    except (spice.SimulationError, FitError, WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in ("vgnd_pp_mv", "vddl_pp_mv", "wake_ns"):
        print(f"model_{name} = {model[name]:.4f}")
        print(f"transistor_{name} = {transistors[name]:.4f}")
    print(f"vgnd_pp_error_pct = {error_pct(model['vgnd_pp_mv'], transistors['vgnd_pp_mv']):.2f}")
    print(f"vddl_pp_error_pct = {error_pct(model['vddl_pp_mv'], transistors['vddl_pp_mv']):.2f}")
    print(f"wake_error_pct = {error_pct(model['wake_ns'], transistors['wake_ns']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
