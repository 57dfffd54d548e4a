"""Picture of a drawn block for the documents, from its .mag or .gds, through KLayout."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
LAYER_PROPERTIES = PDK / "libs.tech/klayout/tech/sky130A.lyp"


def gds_from_mag(mag, gds):
    """Write the GDS of a .mag with Magic, which finds subcells beside the .mag."""
    script = f"load {mag.stem}\ngds write {gds}\nquit -noprompt\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
        script_path = handle.name
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script_path],
            cwd=mag.parent, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    finally:
        os.unlink(script_path)
    # Magic exits 0 on a failed script, so the file itself is the check
    if result.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"layout_png: Magic wrote no {gds}")


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # a margin of 3%, so that labels on the outline stay in the picture
    cell = view.active_cellview().cell.dbbox()
    box = cell.enlarged(0.03 * cell.width(), 0.03 * cell.width())
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", type=Path, help=".mag or .gds of the block")
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200, help="pixels")
    args = parser.parse_args(argv)

    layout = args.layout.resolve()
    if not MAGICRC.is_file():
        raise SystemExit(f"layout_png: no {MAGICRC} (is PDK_ROOT set?)")
    if not layout.is_file():
        raise SystemExit(f"layout_png: no {layout}")
    if layout.suffix == ".mag":
        gds = layout.with_suffix(".gds")
        gds_from_mag(layout, gds)
    else:
        gds = layout

    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(gds, args.png, args.width)
    if not args.png.is_file():
        raise SystemExit(f"layout_png: KLayout wrote no {args.png}")
    print(f"{args.png}: {args.png.stat().st_size // 1024} kB from {gds}")


if __name__ == "__main__":
    main()
