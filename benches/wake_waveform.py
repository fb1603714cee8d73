#!/usr/bin/env python3
"""A wake at its worst release phase, ss, 1.62 V, -40 C, on the extracted core: doc/wake_waveform.png.

The wake bench's own search, run by signoff sim, gives the latest release at which read 1 is
still right. The waveform deck is that run's deck released 20 ps later, where read 1 fails and
read 2 is the first correct read, which is the longest wake.
"""

import argparse
import pathlib
import re
import shutil
import sys

from ngspice_tools import ROOT, BenchError, run, values

FOLDER = ROOT / "build" / "wake_waveform"
PLOT = ROOT / "doc" / "wake_waveform.png"
LATE_PS = 20
LATEST = re.compile(r"latest release with read 1 right = ([\d.eE+-]+) ns")
SIGNALS = ["v(pd)", "v(xdut.xcol0.vddv)", "v(sae)", "v(dout0)", "v(dout6)", "v(dout7)"]


def latest_release(source):
    log = (source / "run.log").read_text() if (source / "run.log").is_file() else ""
    if not (match := LATEST.search(log)):
        raise BenchError(f"{source / 'run.log'} holds no latest release")
    return float(match[1]), values(log, ["wake_ns"])["wake_ns"]


def waveform(source, release_ns):
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise BenchError(f"{source / name} is missing")
    shutil.copy(source / "cells.spice", FOLDER / "cells.spice")
    circuit, _ = (source / "run.sp").read_text().split("\n.control", 1)
    circuit, count = re.subn(r"(?m)^\.param release=\S+", f".param release={release_ns + LATE_PS / 1000:.4f}n", circuit)
    if count != 1:
        raise BenchError("the wake deck sets no release parameter")
    control = ("\n.control\nset num_threads=1\nset wr_singlescale\ntran 20p 20n\n"
               f"wrdata wake.txt {' '.join(SIGNALS)}\n.endc\n.end\n")
    run(circuit + control, FOLDER, "waveform")
    rows = []
    for line in (FOLDER / "wake.txt").read_text().split("\n"):
        if fields := line.split():
            rows.append([float(field) for field in fields])
    if len(rows) < 100 or any(len(row) != len(SIGNALS) + 1 for row in rows):
        raise BenchError("the waveform file is short or garbled")
    return rows


def plot(rows, release_ns, wake_ns):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = [row[0] * 1e9 for row in rows]
    figure, axes = pyplot.subplots(3, 1, figsize=(5.5, 4.6), dpi=100, sharex=True)
    axes[0].plot(time, [row[1] for row in rows], label="PD")
    axes[0].plot(time, [row[3] for row in rows], label="SAE")
    axes[1].plot(time, [row[2] for row in rows], color="tab:red", label="VDDV, column 0")
    for index, name in ((4, "DOUT0"), (5, "DOUT6"), (6, "DOUT7")):
        axes[2].plot(time, [row[index] for row in rows], label=name)
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7, loc="upper right")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(f"Wake, ss, 1.62 V, -40 C, extracted core: PD falls at {release_ns + LATE_PS / 1000:.2f} ns,"
                      f"\nfirst correct read {wake_ns:.2f} ns after release", fontsize=9)
    figure.text(0.01, 0.005, "make wake-waveform (benches/wake_waveform.py)", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(PLOT)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", help="the run folder of the wake bench at ss, -40 C, from signoff sim")
    arguments = parser.parse_args()
    source = pathlib.Path(arguments.source)
    try:
        release_ns, wake_ns = latest_release(source)
        rows = waveform(source, release_ns)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    plot(rows, release_ns, wake_ns)
    print(f"latest_release_ns = {release_ns:.4f}\nwake_ns = {wake_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
