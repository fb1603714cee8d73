#!/usr/bin/env python3
"""Histogram of the untrimmed offset of the offset bench's mismatch samples, from a signoff sim run.

Reads every tt_sample_N/run.log under the run folder and writes doc/offset_histogram.png.
"""

import argparse
import math
import pathlib
import re
import sys

from ngspice_tools import ROOT, BenchError, values

SAMPLES = 30
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
PLOT = ROOT / "doc" / "offset_histogram.png"


def offsets(folder):
    found = {}
    for run in sorted(pathlib.Path(folder).glob("tt_sample_*")):
        if match := SAMPLE.match(run.name):
            log = run / "run.log"
            if not log.is_file():
                raise BenchError(f"{log} is missing")
            found[int(match[1])] = values(log.read_text(), ["untrimmed_mv"])["untrimmed_mv"]
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise BenchError(f"{folder} holds samples {sorted(found)}, not 1 to {SAMPLES}")
    return [found[number] for number in sorted(found)]


def sigma(data):
    mean = sum(data) / len(data)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in data) / (len(data) - 1))


def plot(data):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    mean, spread = sigma(data)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.hist(data, bins=range(-30, 31, 3), color="tab:blue", edgecolor="white")
    axes.set_xlabel("untrimmed offset at code 0 (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Untrimmed offset, tt, {len(data)} mismatch samples\nmean {mean:+.2f} mV, sigma {spread:.2f} mV",
                   fontsize=9)
    axes.grid(True, axis="y", linewidth=0.4)
    figure.text(0.01, 0.01, "make offset-histogram (benches/offset_histogram.py)", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(PLOT)
    return mean, spread


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the offset bench's spec folder of a signoff sim run")
    arguments = parser.parse_args()
    try:
        data = offsets(arguments.folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    mean, spread = plot(data)
    print(f"samples = {len(data)}\nmean_mv = {mean:.3f}\nsigma_mv = {spread:.3f}\n"
          f"least_mv = {min(data):.3f}\ngreatest_mv = {max(data):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
