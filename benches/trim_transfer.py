#!/usr/bin/env python3
"""Trim transfer at tt, ss and ff on the extracted core, transistors against the model's tables.

The trip point of a nominal column (no mismatch) at codes -15, -8, -1, 0, +1, +8 and +15 comes from
the held-code deck on sa_latch and trim_array from build/extracted and the other blocks' schematics.
The model's transfer is read from its tables in tests/cases/logic/ (make transfer-tables). Writes
doc/trim_transfer_corners.md and doc/trim_transfer_corners.png; --from-table redraws the plot only.
"""

import functools
import sys

from ngspice_tools import ROOT, BenchError, condition_table, deck, drawn_netlist, kit_header, read_condition_table, run, sweep, values

CODES = [-15, -8, -1, 0, 1, 8, 15]
CONDITIONS = [("tt", 1.80, 25), ("ss", 1.62, -40), ("ff", 1.98, 105)]
FOLDER = ROOT / "build" / "trim_transfer"
TABLE = ROOT / "doc" / "trim_transfer_corners.md"
PLOT = ROOT / "doc" / "trim_transfer_corners.png"
MODEL = ROOT / "tests" / "cases" / "logic" / "trim_transfer_{}.txt"


def model_transfer(process):
    path = MODEL.with_name(MODEL.name.format(process))
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"{path}: cannot read '{line}'")
        rows[int(fields[0])] = float(fields[1])
    if sorted(rows) != list(range(-15, 16)):
        raise BenchError(f"{path} does not hold codes -15 to 15")
    return rows


def trip(process, vdd, temp, code, cells=None):
    folder = FOLDER / f"{process}_{temp}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    text = deck(ROOT / "benches" / "held_code.sp", kit_header(process, temp, vdd, vdd), netlist, folder,
                f".param trim_code={code}")
    return values(run(text, folder, "held"), ["held_mv"])["held_mv"]


def table(results):
    return condition_table(results, CODES, lambda code: f"{code:+d}" if code else "0", lambda value: f"{value:+.2f}")


def read_table(text):
    return read_condition_table(text, CODES, CONDITIONS, TABLE)


def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.8), dpi=100)
    for (process, vdd, temp), trips in results.items():
        model = model_transfer(process)
        codes = sorted(model)
        line, = axes.plot(codes, [trips[0] + model[code] for code in codes], linewidth=1,
                          label=f"{process}, {vdd} V, {temp} C, model")
        axes.plot(CODES, [trips[code] for code in CODES], "o", color=line.get_color(),
                  label=f"{process}, transistors")
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip split (mV)")
    axes.set_title("Trim transfer, nominal column, extracted core", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, "make trim-transfer (benches/trim_transfer.py)", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(PLOT)


def main():
    try:
        if sys.argv[1:] == ["--from-table"]:
            plot(read_table(TABLE.read_text()))
            return 0
        for process, _, _ in CONDITIONS:
            model_transfer(process)
        results = sweep(functools.partial(trip, cells=drawn_netlist()), CONDITIONS, CODES)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = ("# Trim transfer at the sign-off corners\n\nTrip point of a nominal column (no mismatch) against the "
            "trim code, in mV, from `make trim-transfer` (benches/trim_transfer.py), sa_latch and trim_array "
            "extracted, the other blocks schematic. The plot draws the model's transfer from its tables "
            "(`make transfer-tables`), placed at the transistors' trip at code 0.\n\n" + table(results) + "\n")
    TABLE.write_text(text)
    plot(results)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
