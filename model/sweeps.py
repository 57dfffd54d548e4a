"""Model records against supply, temperature, neighbour, package and decoupling (make sweeps)."""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.waveform import WaveformError
from model import cards, spice
from model.__main__ import fitted_parameters
from model.fit import FitError
from model.lane import run_model
from model.report import write_sweeps

TYPICAL = {"vdd": 1.8, "temp": 27.0}
SUPPLIES = (1.62, 1.71, 1.8, 1.89, 1.98)
TEMPERATURES = (-40.0, -10.0, 27.0, 55.0, 85.0)
NEIGHBOUR_MA = (0.0, 5.0, 10.0, 15.0, 20.0)
PACKAGE_NH = (8.18 * 0.7, 8.18, 8.18 * 1.3)
DECAP_PF = (10.0, 15.0, 20.0, 30.0, 40.0)
FIGURES = ("vgnd_pp_mv", "vddl_pp_mv", "wake_ns")
OUT = spice.ROOT / "build" / "sweeps"
TYPICAL_RUN = spice.ROOT / "build" / "model_tt" / "spec" / "model" / "tt"


def point_header(source, vdd, temp, path):
    """The typical corner's header at another supply and temperature."""
    text = Path(source).read_text()
    text, supply_count = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.MULTILINE)
    text, temp_count = re.subn(r"^\.temp .*$", f".temp {temp}", text, flags=re.MULTILINE)
    if supply_count != 1 or temp_count != 1:
        raise spice.SimulationError(f"{source}: no single .param vdd and .temp line to set")
    path.write_text(text)
    return path


def corner_at(vdd, temp):
    folder = OUT / f"vdd{vdd:.2f}_temp{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    header = point_header(TYPICAL_RUN / "header.spice", vdd, temp, folder / "header.spice")
    return spice.Corner({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_NETLIST": str(TYPICAL_RUN / "cells.spice"), "SIGNOFF_VDD": str(vdd),
                         "SIGNOFF_TEMP": str(temp), "SIGNOFF_CORNER": folder.name})


def fit_point(vdd, temp):
    corner = corner_at(vdd, temp)
    parameters = fitted_parameters(corner)
    (corner.folder / "model_params.json").write_text(json.dumps(parameters, indent=1))
    card_file = corner.folder / "model_cards.spice"
    card_file.write_text(cards.cards(parameters, vdd))
    return corner, parameters


def model_point(corner, parameters, name, neighbour_ma=10.0, package_nh=8.18, decap_pf=20.0):
    """One model run; the package, neighbour and decoupling are set in the run's own text."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    if decap_pf != 20.0:
        parameters = json.loads(json.dumps(parameters))
        parameters["domain"]["c0"] += (decap_pf - 20.0) * 1e-12
    card_file = folder / "model_cards.spice"
    card_file.write_text(cards.cards(parameters, corner.vdd))
    resistance = f"{corner.vdd / (neighbour_ma * 1e-3):.6g}" if neighbour_ma > 0 else "1e12"
    replace = {
        "rnb vddl vgnd {vdd/10m}": f"rnb vddl vgnd {resistance}",
        "lpv pv vddl 8.18n": f"lpv pv vddl {package_nh:.4g}n",
        "lpg pg vgnd 8.18n": f"lpg pg vgnd {package_nh:.4g}n",
    }
    return run_model(corner, card_file, replace, folder)


def guarded(job, *args, **kwargs):
    """A point's figures, or the reason that it failed, which the record keeps."""
    try:
        return {"figures": job(*args, **kwargs)}
    except (spice.SimulationError, FitError, WaveformError) as error:
        return {"failure": str(error)}


def fit_guarded(vdd, temp):
    try:
        return {"fit": fit_point(vdd, temp)}
    except (spice.SimulationError, FitError, WaveformError) as error:
        return {"failure": str(error)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweeps")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not (TYPICAL_RUN / "cells.spice").is_file():
        print(f"model.sweeps: no {TYPICAL_RUN}/cells.spice; run the model bench at tt first", file=sys.stderr)
        return 1

    # block fits at each supply and temperature
    points = sorted({(vdd, TYPICAL["temp"]) for vdd in SUPPLIES} | {(TYPICAL["vdd"], temp) for temp in TEMPERATURES})
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        fits = dict(zip(points, pool.map(lambda point: fit_guarded(*point), points)))

    records = []

    def record(sweep, value, result):
        records.append({"sweep": sweep, "value": value, **result})
        status = result.get("failure") or ", ".join(f"{key} {result['figures'][key]:.2f}" for key in FIGURES)
        print(f"{sweep} {value}: {status}", flush=True)

    for vdd in SUPPLIES:
        fitted = fits[(vdd, TYPICAL["temp"])]
        result = guarded(model_point, *fitted["fit"], "wake") if "fit" in fitted else fitted
        record("vdd", vdd, result)
    for temp in TEMPERATURES:
        fitted = fits[(TYPICAL["vdd"], temp)]
        result = guarded(model_point, *fitted["fit"], "wake") if "fit" in fitted else fitted
        record("temp", temp, result)
    typical = fits[(TYPICAL["vdd"], TYPICAL["temp"])]
    for sweep, values, key in (("neighbour_ma", NEIGHBOUR_MA, "neighbour_ma"),
                               ("package_nh", PACKAGE_NH, "package_nh"), ("decap_pf", DECAP_PF, "decap_pf")):
        for value in values:
            if "fit" not in typical:
                record(sweep, value, typical)
                continue
            name = f"{sweep}_{value:g}"
            record(sweep, value, guarded(model_point, *typical["fit"], name, **{key: value}))

    (OUT / "sweeps.json").write_text(json.dumps(records, indent=1))
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True).stdout.strip() or "unknown"
    write_sweeps(records, revision)
    return 0 if all("figures" in entry for entry in records) else 1


if __name__ == "__main__":
    sys.exit(main())
