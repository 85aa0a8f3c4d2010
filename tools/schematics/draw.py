#!/usr/bin/env python3
# ============================================================================
# draw.py             writes the generated cell schematics
# ============================================================================

import argparse
from pathlib import Path

import bias
import cmd_sample
import feedback
import lvlshift
import lvlshift_ctl
import pixel
import primary
import testmux

CELLS = {
    "pixel":      pixel.draw,
    "bias":       bias.draw,
    "testmux":    testmux.draw,
    "primary":    primary.draw,
    "cmd_sample": cmd_sample.draw,
    "fb_opamp":   feedback.draw_opamp,
    "fb_diff":    feedback.draw_diff,
    "fb_gain":    feedback.draw_gain,
    "lvlshift":   lvlshift.draw,
    "lvlshift_ctl": lvlshift_ctl.draw,
}

CELL_FOLDER = Path(__file__).resolve().parents[2] / "cells"


def draw(cell, folder=CELL_FOLDER):
    """Writes the files of one cell and returns their names with a changed flag."""
    written = []
    for name, text in CELLS[cell]().items():
        path = Path(folder) / name
        # An unchanged file keeps its time stamp, so make netlist leaves it alone.
        changed = not path.exists() or path.read_text() != text
        if changed:
            path.write_text(text)
        written.append((name, changed))
    return written


def main():
    parser = argparse.ArgumentParser(description="Draw cell schematics from their device lists.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"cells to draw (default all): {' '.join(CELLS)}")
    parser.add_argument("--out", type=Path, default=CELL_FOLDER, help="folder to write into (default cells/)")
    args = parser.parse_args()

    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"no device list for {' '.join(unknown)}")

    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells or CELLS:
        for name, changed in draw(cell, args.out):
            print(f"{'wrote' if changed else 'same '}  {args.out / name}")


if __name__ == "__main__":
    main()
