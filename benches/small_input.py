#!/usr/bin/env python3
"""Resolve delay at 0.1 mV from the trip point (benches/small_input.sp) at the conditions that bound calibration."""

import argparse
import re
import sys

from ngspice_tools import ROOT, BenchError, cells_netlist, deck, kit_header, run, values

CONDITIONS = [("ss", 1.62, -40), ("ss", 1.62, 25), ("ss", 1.62, 105), ("tt", 1.80, 25)]
CELLS = ["power_gate", "precharge_eq", "column_mux", "sa_latch", "trim_array"]
FIGURES = ["trip_mv", "rise_ns", "fall_ns"]
FAILED_MEASURE = re.compile(r"(?im)^.*\bmeas\w*\b.*\bfailed\b")


def measure(process, vdd, temp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(cells_netlist(CELLS))
    log = run(deck(ROOT / "benches" / "small_input.sp", kit_header(process, temp, vdd, vdd), netlist, folder),
              folder, "small_input")
    if match := FAILED_MEASURE.search(log):
        raise BenchError(f"ngspice: {match[0].strip()}")
    return values(log, FIGURES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "small_input"))
    arguments = parser.parse_args()

    failed = False
    for process, vdd, temp in CONDITIONS:
        name = f"{process}_{vdd}V_{temp}C"
        try:
            found = measure(process, vdd, temp, ROOT / arguments.out / name)
        except BenchError as error:
            print(f"{name}: error: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name}: trip {found['trip_mv']:+.4f} mV, SAE to DOUT {found['rise_ns']:.3f} ns rising "
              f"and {found['fall_ns']:.3f} ns falling at 0.1 mV")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
