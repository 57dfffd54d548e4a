"""Runs the project's decks through ngspice on the corner that signoff hands over."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI_DIR = ROOT / "build" / "va"
OSDI_MODULES = ("segment", "detector", "ramp", "start_latch", "bias_load", "domain_load")
SEQUENCER = ROOT / "build" / "artrise_cosim.vvp"
KIT_CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


class SimulationError(RuntimeError):
    """A simulation that did not run to its end or left no record."""


class Corner:
    """Corner files and conditions from the environment that signoff sets."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"not set: {', '.join(missing)}")
        self.name = environ.get("SIGNOFF_CORNER", "corner")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")


def kit_cells(names, path, environ=None):
    """Writes the named standard cells from the kit's library to path and returns it. signoff's netlist of
    the corner holds only the cells that the configuration's netlists use, not those that a bench adds."""
    environ = os.environ if environ is None else environ
    if not environ.get("PDK_ROOT"):
        raise SimulationError("not set: PDK_ROOT")
    library = Path(environ["PDK_ROOT"]) / KIT_CELLS
    if not library.is_file():
        raise SimulationError(f"missing {library}")
    text = library.read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if match is None:
            raise SimulationError(f"{library}: no subcircuit {name}")
        cells.append(match.group(0))
    path = Path(path)
    path.write_text("\n\n".join(cells) + "\n")
    return path


def inline(text, depth=0):
    """Text with each .include of a project file replaced by that file, as signoff does for decks."""
    if depth > 8:
        raise SimulationError("includes nested too deeply")
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path = ROOT / match.group(1)
            if not path.is_file():
                raise SimulationError(f"missing {path}")
            lines.append(inline(path.read_text(), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, includes, replace=None):
    """Deck text with the includes after its title line, project includes inlined, $ROOT resolved."""
    lines = Path(deck).read_text().splitlines()
    body = inline("\n".join(lines[1:]))
    for old, new in (replace or {}).items():
        if old not in body:
            raise SimulationError(f"{deck}: no '{old}' to replace")
        body = body.replace(old, new)
    body = body.replace("$ROOT", str(ROOT))
    head = "\n".join(f".include {path}" for path in includes)
    return f"{lines[0]}\n{head}\n{body}\n"


def spiceinit(osdi=False):
    lines = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set num_threads=1"]
    if osdi:
        for module in OSDI_MODULES:
            path = OSDI_DIR / f"{module}.osdi"
            if not path.is_file():
                raise SimulationError(f"missing {path} (make va)")
            lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def run(text, folder, name, outputs, osdi=False, timeout=1800):
    """Runs one deck in its own folder and returns the paths of its records."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    log = folder / f"{name}.log"
    try:
        with open(log, "w") as stream:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: no end after {timeout} s") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None

    text = log.read_text(errors="replace")
    faults = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if status != 0 or faults:
        detail = faults[0] if faults else f"exit status {status}"
        raise SimulationError(f"{deck}: {detail} (see {log})")
    paths = [folder / output for output in outputs]
    for path in paths:
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck}: wrote no {path.name} (see {log})")
    return paths
