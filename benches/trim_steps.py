#!/usr/bin/env python3
"""Trim step of a nominal column at codes 0, +-1, +-8 and +-15, at each corner and both temperature ends.

Writes doc/trim_steps.md and the plot doc/trim_transfer.png. Every figure is from the schematic, with no
mismatch. With --from-table the plot is drawn again from doc/trim_steps.md, without simulating.
"""

import pathlib
import re
import sys

from ngspice_tools import ROOT, BenchError, cells_netlist, deck, kit_header, run, sweep, values

CODES = [-15, -8, -1, 0, 1, 8, 15]
CONDITIONS = [("tt", 1.80, 25), ("ss", 1.62, -40), ("ss", 1.62, 105), ("ff", 1.98, 105), ("ff", 1.98, -40)]
CELLS = ["power_gate", "precharge_eq", "column_mux", "sa_latch", "trim_array"]
STEP_RANGE = (2.5, 3.5)
FOLDER = ROOT / "build" / "trim_steps"
TABLE = ROOT / "doc" / "trim_steps.md"
PLOT = ROOT / "doc" / "trim_transfer.png"
ROW = re.compile(r"^\| (tt|ss|ff), ([\d.]+) V, (-?\d+) C \| (.*)$")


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


def read_table(text):
    """Trip points by condition and code, from the table that main() writes."""
    results = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        fields = [field.strip() for field in match[4].split("|")]
        trips = [float(field) for field in fields[:len(CODES)]]
        results[(match[1], float(match[2]), int(match[3]))] = dict(zip(CODES, trips))
    if sorted(results) != sorted(CONDITIONS):
        raise BenchError(f"{TABLE} does not hold the {len(CONDITIONS)} conditions")
    return results


def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    for (process, vdd, temp), trips in results.items():
        axes.plot(CODES, [trips[code] for code in CODES], marker="o", label=f"{process}, {vdd} V, {temp} C")
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip split (mV)")
    axes.set_title("Trim transfer, nominal column, schematic", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "make trim-steps (benches/trim_steps.py)", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(PLOT)


def main():
    if sys.argv[1:] == ["--from-table"]:
        try:
            plot(read_table(TABLE.read_text()))
        except (BenchError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        results = sweep(trip, CONDITIONS, CODES, workers=4)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = ("# Trim step\n\nTrip point of a nominal column (no mismatch) against the trim code, in mV, from "
            "`make trim-steps` (benches/trim_steps.py, schematic). The step is the average per code from "
            "code 0.\n\n" + table(results) + "\n")
    TABLE.write_text(text)
    plot(results)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
