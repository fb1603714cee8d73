#!/usr/bin/env python3
"""Trim step of a nominal column at codes 0, +-1, +-8 and +-15, at each corner and both temperature ends.

Writes doc/trim_steps.md. Every figure is from the schematic, with no mismatch.
"""

import concurrent.futures
import pathlib
import sys

from ngspice_tools import ROOT, BenchError, cells_netlist, deck, kit_header, run, values

CODES = [-15, -8, -1, 0, 1, 8, 15]
CONDITIONS = [("tt", 1.80, 25), ("ss", 1.62, -40), ("ss", 1.62, 105), ("ff", 1.98, 105), ("ff", 1.98, -40)]
CELLS = ["power_gate", "precharge_eq", "column_mux", "sa_latch", "trim_array"]
STEP_RANGE = (2.5, 3.5)
FOLDER = ROOT / "build" / "trim_steps"


def trip(process, vdd, temp, code):
    folder = FOLDER / f"{process}_{temp}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(cells_netlist(CELLS))
    text = deck(ROOT / "benches" / "held_code.sp", kit_header(process, temp, vdd, vdd), netlist, folder,
                f".param trim_code={code}")
    return values(run(text, folder, "held"), ["held_mv"])["held_mv"]


def steps(trips):
    """Average step from code 0 to each code, in mV per code, both signs."""
    return {code: (trips[code] - trips[0]) / code for code in CODES if code}


def table(results):
    lines = ["| corner | code -15 | -8 | -1 | 0 | +1 | +8 | +15 | step at +-1 | step at +-15 | in 2.5 to 3.5 mV |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (process, vdd, temp), trips in results.items():
        step = steps(trips)
        small = (step[1] + step[-1]) / 2
        large = (step[15] + step[-15]) / 2
        inside = all(STEP_RANGE[0] <= value <= STEP_RANGE[1] for value in step.values())
        cells = " | ".join(f"{trips[code]:+.2f}" for code in CODES)
        lines.append(f"| {process}, {vdd} V, {temp} C | {cells} | {small:.2f} | {large:.2f} | {'yes' if inside else 'no'} |")
    return "\n".join(lines)


def main():
    jobs = {(condition, code): condition + (code,) for condition in CONDITIONS for code in CODES}
    results = {condition: {} for condition in CONDITIONS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        futures = {pool.submit(trip, *args): key for key, args in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            condition, code = futures[future]
            try:
                results[condition][code] = future.result()
            except BenchError as error:
                print(f"error: {condition} code {code}: {error}", file=sys.stderr)
                return 1
    text = ("# Trim step\n\nTrip point of a nominal column (no mismatch) against the trim code, in mV, from "
            "`make trim-steps` (benches/trim_steps.py, schematic). The step is the average per code from "
            "code 0.\n\n" + table(results) + "\n")
    (ROOT / "doc" / "trim_steps.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
