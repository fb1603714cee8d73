#!/usr/bin/env python3
"""Runs benches/kickback.sp at tt on the block schematics and prints its figures."""

import pathlib
import sys

from ngspice_tools import ROOT, BenchError, deck, kit_header, run, values

FOLDER = ROOT / "build" / "kickback"
NAMES = ["pre_fire_fj", "pre_idle_fj", "kickback_fj"]


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    empty = FOLDER / "cells.spice"
    empty.write_text("* the deck includes the block files itself\n")
    try:
        text = deck(ROOT / "benches" / "kickback.sp", kit_header("tt", 25, 1.8, 1.8), empty, FOLDER)
        found = values(run(text, FOLDER, "kickback"), NAMES)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {found[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
