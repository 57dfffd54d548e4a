"""Run each block's shortest bench at the crossings of the specification's ranges and write doc/crossings.rst."""

import argparse
import concurrent.futures
import datetime
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossings"

# name, process, vdd, temp, passives (None keeps the kit's typical resistors and capacitors)
CROSSINGS = [
    ("ss_hot_low", "ss", 1.62, 85, None),
    ("ss_hot_high", "ss", 1.98, 85, None),
    ("ff_hot_low", "ff", 1.62, 85, None),
    ("ff_cold_low", "ff", 1.62, -40, None),
    ("ff_cold_high", "ff", 1.98, -40, None),
    ("sf_cold_low", "sf", 1.62, -40, None),
    ("sf_cold_high", "sf", 1.98, -40, None),
    ("fs_hot_low", "fs", 1.62, 85, None),
    ("fs_hot_high", "fs", 1.98, 85, None),
    ("ss_passives_low", "ss", 1.62, -40, "low"),
    ("ff_passives_high", "ff", 1.98, 85, "high"),
]


def pins(**values):
    """signoff sim arguments that hold each named deck parameter at its value."""
    return [argument for name, value in values.items() for argument in ("--at", f"{name}={value}")]


# shortest bench of each block, by section: the signoff bench, the block, its fixed parameters and the rows
# shown (None: those that hold without `at` values). The wake runs as a plain wake with no interruption, and
# once more as a wake after a 3- and a 12-cycle sleep from ACTIVE, which finds VVDD charged, and as a wake after
# a 12-, 24- and 48-cycle sleep from ACTIVE with the domain's clock held low in sleep.
PLAIN = pins(t_sleep="1", t_reset="1", vvdd_start="0", sleep_for="12e-9", clock_held="0")
BENCHES = {
    "drop": ("drop", "header", [], None),
    "trip": ("trip", "detectors, references and bias", [], None),
    "sleep": ("sleep", "sleep path", [], None),
    "wake": ("wake", "drivers and domain", PLAIN, None),
    "rewake": ("wake", "wake after a sleep from ACTIVE",
               pins(t_sleep="108e-9", sleep_for="12e-9,48e-9", clock_held="0", t_reset="1", vvdd_start="0"),
               ["rewake_dip", "rewake_vgnd", "rewake_vddl", "rewake_time", "rewake_woke"]),
    "held_rewake": ("wake", "wake after a sleep from ACTIVE, the domain's clock held low in sleep",
                    pins(t_sleep="108e-9", sleep_for="48e-9,96e-9,192e-9", clock_held="1", t_reset="1",
                         vvdd_start="0"),
                    ["held_rewake_dip", "held_rewake_vgnd", "held_rewake_vddl", "held_rewake_time",
                     "held_rewake_woke"]),
}


def write_config():
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/artrise.toml"', 'name = "crossings"', ""]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    config = BUILD / "crossings.toml"
    config.write_text("\n".join(lines))
    return config


def specs():
    """Rows of the configuration by their 'about' text, with the rows that hold only at their own `at` values."""
    by_about, with_at = {}, set()
    for path in ("signoff/artrise.toml", "signoff/artrise.limits.toml"):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            by_about.setdefault(spec.get("about", spec["name"]), []).append(spec["name"])
            if "at" in spec:
                with_at.add(spec["name"])
    return by_about, with_at


def run(config, bench, corner):
    out = BUILD / bench / corner
    signoff_bench, _, parameters, _ = BENCHES[bench]
    command = ["signoff", "sim", str(config.relative_to(ROOT)), signoff_bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))] + parameters
    # rows that a configuration corner reaches with `at` would otherwise add runs at other temperatures
    if signoff_bench == "wake":
        temp = next(crossing[3] for crossing in CROSSINGS if crossing[0] == corner)
        command += pins(temp=temp)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    return bench, corner, result.returncode, out


def read_table(path):
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: unreadable line {line!r}")
        rows.append(dict(zip(["about", "limit", "worst", "unit", "where", "least", "greatest", "status"], cells)))
    return rows


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def run_of():
    return (BUILD / "run").read_text().strip()


def notes_of(log):
    """Lines where a bench says that it measured nothing."""
    return [line.strip() for line in log.splitlines() if "not measured" in line or "failed" in line]


def write_rst(results, by_about, with_at, path):
    failures = 0
    text = [
        "Crossings",
        "=========",
        "",
        ".. This file is generated by scripts/crossings.py (make crossings). Do not edit it by hand.",
        "",
        "Each block's shortest bench was run once, with the drawn blocks extracted as in CI, at the",
        f"crossings of the specification's ranges, outside CI, by ``make crossings`` at {run_of()}.",
        "Every row of the bench is shown against its limit at the crossing, including rows that the",
        "specification states at one corner only. The wake ran as a plain wake from VVDD at 0 V, and as a wake",
        "after a 3- and a 12-cycle sleep from ACTIVE (rewake, the rows of that wake only), and after a 12-, 24-",
        "and 48-cycle sleep from ACTIVE with the domain's clock held low in sleep (held_rewake, likewise); the rows",
        "defined on interrupted or part-charged wakes are not shown here. Status is signoff's verdict",
        "for the row at that crossing. It reads 'on the schematic' because the bias runs as its schematic",
        "in the whole circuit, and the domain and the pin buffers are kit cells taken from theirs.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing", "     - Process", "     - VDD (V)", "     - Temperature (C)", "     - Resistors and capacitors",
    ]
    for name, process, vdd, temp, passives in CROSSINGS:
        text += [f"   * - {name}", f"     - {process}", f"     - {vdd}", f"     - {temp}", f"     - {passives or 'typical'}"]
    text.append("")
    for bench, (_, block, _, shown) in BENCHES.items():
        title = f"{bench} ({block})"
        text += [title, "-" * len(title), "",
                 ".. list-table::", "   :header-rows: 1", "",
                 "   * - Crossing", "     - Row", "     - Limit", "     - Value", "     - Unit", "     - Status"]
        notes = []
        for name, *_ in CROSSINGS:
            code, out = results[(bench, name)]
            table = out / "spec" / "table.md"
            if not table.exists():
                failures += 1
                text += [f"   * - {name}", "     - (no figure)", "     -", "     -", "     -",
                         f"     - run failed, exit {code}, no table"]
                continue
            for row in read_table(table):
                names = by_about.get(row["about"], [row["about"]])
                if shown is None and all(n in with_at for n in names):
                    continue
                if shown is not None and not set(names) & set(shown):
                    continue
                if not row["status"].startswith("met"):
                    failures += 1
                text += [f"   * - {name}", f"     - {' / '.join(names)}", f"     - {row['limit']}",
                         f"     - {row['worst']}", f"     - {row['unit']}", f"     - {row['status']}"]
            for note in notes_of((out / "sim.log").read_text()):
                notes.append(f"- {name}: ``{note}``")
        text.append("")
        if notes:
            text += ["Lines where the bench measured nothing:", ""] + notes + [""]
    path.write_text("\n".join(text))
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--report", action="store_true",
                        help="only rewrite the table from the last results in build/crossings")
    parser.add_argument("--bench", action="append", choices=list(BENCHES),
                        help="rerun only this bench and keep the others' last results from build/crossings")
    args = parser.parse_args()

    config = write_config()
    by_about, with_at = specs()
    rerun = [] if args.report else args.bench or list(BENCHES)
    if rerun:
        (BUILD / "run").write_text(f"commit {commit()} on {datetime.date.today().isoformat()}\n")
    results = {(bench, name): ("kept from an earlier run", BUILD / bench / name)
               for bench in BENCHES if bench not in rerun for name, *_ in CROSSINGS}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, config, bench, name) for bench in rerun for name, *_ in CROSSINGS]
        for job in concurrent.futures.as_completed(jobs):
            bench, corner, code, out = job.result()
            results[(bench, corner)] = (code, out)
            print(f"crossings: {bench} at {corner}, exit {code}", flush=True)

    failures = write_rst(results, by_about, with_at, pathlib.Path(args.out))
    print(f"crossings: {failures} rows missed or runs without a figure; see {args.out}")
    return 1 if any(not (out / "spec" / "table.md").exists() for _, out in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
