#!/usr/bin/env python3
"""Mismatch of the latch's input pair: 30 kit samples against the sigma that the sizing flow predicts.

Writes doc/pair_mismatch.md. The pair is read from design/sa_latch.spice (xinp).
"""

import re
import statistics
import sys

from ngspice_tools import ROOT, BenchError, deck, kit_header, run, values

sys.path.insert(0, str(ROOT))
from sizing.kit import KitError, mismatch_law  # noqa: E402

SAMPLES = 30
AGREEMENT = 0.15
FOLDER = ROOT / "build" / "pair_mismatch"


def pair_size():
    line = re.search(r"(?m)^xinp .*$", (ROOT / "design" / "sa_latch.spice").read_text())
    if not line:
        raise BenchError("design/sa_latch.spice has no xinp")
    width = float(re.search(r" w=([\d.]+)", line[0])[1])
    length = float(re.search(r" l=([\d.]+)", line[0])[1])
    return width, length


def sizer_sigma_mv(width, length):
    """Sigma of one nfet_01v8 threshold by the sizing flow's reading of the kit's mismatch law."""
    try:
        return 1000 * mismatch_law("sky130_fd_pr__nfet_01v8").sigma_vt(width, length)
    except KitError as error:
        raise BenchError(str(error)) from error


def sample(seed, width, length):
    folder = FOLDER / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* no cells\n")
    text = deck(ROOT / "benches" / "pair_mismatch.sp", kit_header("tt", 25, 1.8, 1.8, seed), folder / "cells.spice", folder,
                f".param pair_w={width} pair_l={length}")
    return values(run(text, folder, "pair"), ["dvgs_mv"])["dvgs_mv"]


def main():
    try:
        width, length = pair_size()
        differences = [sample(seed, width, length) for seed in range(1, SAMPLES + 1)]
        expected = 2 ** 0.5 * sizer_sigma_mv(width, length)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measured = statistics.stdev(differences)
    error = measured / expected - 1
    verdict = "within" if abs(error) <= AGREEMENT else "outside"
    text = (f"# Input pair mismatch\n\nThe input pair xinp/xinn ({width} um by {length} um) was simulated in {SAMPLES} "
            f"mismatch samples of the kit at tt, 25 C (`make pair-mismatch`, benches/pair_mismatch.py, schematic). "
            f"The threshold difference at 10 uA each has a sigma of {measured:.2f} mV. The sizing flow's mismatch "
            f"law (the kit's expression with its geometry factors) predicts {expected:.2f} mV for the pair, so the "
            f"run is {100 * error:+.1f} % off, {verdict} the 15 % that the sizer is held to.\n")
    (ROOT / "doc" / "pair_mismatch.md").write_text(text)
    print(text)
    return 0 if abs(error) <= AGREEMENT else 1


if __name__ == "__main__":
    sys.exit(main())
