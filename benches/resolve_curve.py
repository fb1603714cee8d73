#!/usr/bin/env python3
"""Resolve delay against the input split, by the resolve bench's own method, on the extracted core.

Writes doc/resolve_curve.md and the plot doc/resolve_curve.png. sa_latch and trim_array come from
build/extracted (signoff extract signoff/core.toml), the other blocks from their schematics.
With --from-table the plot is drawn again from doc/resolve_curve.md, without simulating.
"""

import functools
import re
import sys

from ngspice_tools import ROOT, BenchError, condition_table, deck, drawn_netlist, kit_header, read_condition_table, run, sweep, values

SPLITS_MV = [2, 5, 10, 20, 50, 100]
CONDITIONS = [("tt", 1.80, 25), ("ss", 1.62, -40), ("ss", 1.62, 105), ("ff", 1.98, 105)]
FOLDER = ROOT / "build" / "resolve_curve"
TABLE = ROOT / "doc" / "resolve_curve.md"
PLOT = ROOT / "doc" / "resolve_curve.png"
STEP_LINE = re.compile(r"(?m)^let step = 0\.05$")


def delay(process, vdd, temp, split_mv, cells=None):
    folder = FOLDER / f"{process}_{temp}_{split_mv}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    text = deck(ROOT / "benches" / "resolve.sp", kit_header(process, temp, vdd, vdd), netlist, folder)
    text, count = STEP_LINE.subn(f"let step = {split_mv / 1000:g}", text)
    if count != 1:
        raise BenchError("benches/resolve.sp sets no step of 0.05 to replace")
    found = values(run(text, folder, "resolve"), ["wrong_reads", "delay_ns"])
    if found["wrong_reads"]:
        raise BenchError(f"{folder.name}: {found['wrong_reads']:g} wrong reads")
    return found["delay_ns"]


def table(results):
    return condition_table(results, SPLITS_MV, lambda split: f"{split} mV", lambda value: f"{value:.3f}")


def read_table(text):
    return read_condition_table(text, SPLITS_MV, CONDITIONS, TABLE)


def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    for (process, vdd, temp), delays in results.items():
        axes.semilogx(SPLITS_MV, [delays[split] for split in SPLITS_MV], marker="o",
                      label=f"{process}, {vdd} V, {temp} C")
    axes.axhline(1.2, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input split about the trip point (mV)")
    axes.set_ylabel("SAE to DOUT, worst of six (ns)")
    axes.set_title("Resolve delay, extracted core", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "make resolve-curve (benches/resolve_curve.py)", fontsize=6, color="gray")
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
        results = sweep(functools.partial(delay, cells=drawn_netlist()), CONDITIONS, SPLITS_MV)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = ("# Resolve delay against the input split\n\nSAE to DOUT in ns, worst of codes -15, 0 and +15 and of "
            "both data, with the split applied about the trip point that the resolve bench's search finds. "
            "From `make resolve-curve` (benches/resolve_curve.py), sa_latch and trim_array extracted, the "
            "other blocks schematic, no mismatch.\n\n" + table(results) + "\n")
    TABLE.write_text(text)
    plot(results)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
