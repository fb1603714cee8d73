#!/usr/bin/env python3
"""Trim transfer at tt, ss and ff on the extracted core, transistors against the model's tables.

The trip point of a nominal column (no mismatch) at codes -15, -8, -1, 0, +1, +8 and +15 comes from
the held-code deck on sa_latch and trim_array from build/extracted and the other blocks' schematics.
The model's transfer is read from its tables in tests/cases/logic/ (make transfer-tables). Writes
doc/trim_transfer_corners.md and doc/trim_transfer_corners.png; --from-table redraws the plot only.
"""

import concurrent.futures
import re
import sys

from ngspice_tools import ROOT, BenchError, deck, kit_header, run, values

CODES = [-15, -8, -1, 0, 1, 8, 15]
CONDITIONS = [("tt", 1.80, 25), ("ss", 1.62, -40), ("ff", 1.98, 105)]
DRAWN = ["sa_latch", "trim_array"]
SCHEMATIC = ["power_gate", "precharge_eq", "column_mux"]
FOLDER = ROOT / "build" / "trim_transfer"
TABLE = ROOT / "doc" / "trim_transfer_corners.md"
PLOT = ROOT / "doc" / "trim_transfer_corners.png"
MODEL = ROOT / "tests" / "cases" / "logic" / "trim_transfer_{}.txt"
ROW = re.compile(r"^\| (tt|ss|ff), ([\d.]+) V, (-?\d+) C \| (.*)$")


def netlist_text():
    parts = []
    for name in DRAWN:
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run signoff extract signoff/core.toml {' '.join(DRAWN)}")
        parts.append(path.read_text())
    parts += [(ROOT / "design" / f"{name}.spice").read_text() for name in SCHEMATIC]
    return "\n".join(parts)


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


def trip(process, vdd, temp, code, cells):
    folder = FOLDER / f"{process}_{temp}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    text = deck(ROOT / "benches" / "held_code.sp", kit_header(process, temp, vdd, vdd), netlist, folder,
                f".param trim_code={code}")
    return values(run(text, folder, "held"), ["held_mv"])["held_mv"]


def table(results):
    lines = ["| corner | " + " | ".join(f"{code:+d}" if code else "0" for code in CODES) + " |",
             "|---|" + "---|" * len(CODES)]
    for (process, vdd, temp), trips in results.items():
        lines.append(f"| {process}, {vdd} V, {temp} C | " + " | ".join(f"{trips[code]:+.2f}" for code in CODES) + " |")
    return "\n".join(lines)


def read_table(text):
    results = {}
    for line in text.splitlines():
        if match := ROW.match(line):
            fields = [field.strip() for field in match[4].split("|")][:len(CODES)]
            results[(match[1], float(match[2]), int(match[3]))] = dict(zip(CODES, map(float, fields)))
    if sorted(results) != sorted(CONDITIONS):
        raise BenchError(f"{TABLE} does not hold the {len(CONDITIONS)} conditions")
    return results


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
        cells = netlist_text()
        for process, _, _ in CONDITIONS:
            model_transfer(process)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = {condition: {} for condition in CONDITIONS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(trip, *condition, code, cells): (condition, code)
                   for condition in CONDITIONS for code in CODES}
        for future in concurrent.futures.as_completed(futures):
            condition, code = futures[future]
            try:
                results[condition][code] = future.result()
            except BenchError as error:
                print(f"error: {condition} code {code}: {error}", file=sys.stderr)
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
