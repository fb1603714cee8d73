#!/usr/bin/env python3
"""Residual offset at the row temperature with the code that calibration found at 25 C.

Calibration runs in the trim logic through d_cosim, whose Icarus image can run only once
in an ngspice session, so the temperature cannot change after it. We therefore run two
decks on the same mismatch sample: trim_residual.sp at 25 C gives the code, then
held_code.sp holds that code and searches the split at 25 C and at the row temperature.
The 25 C search of the second deck must agree with the first deck's, which shows that
both drew the same sample.
"""

import os
import pathlib
import re
import sys

from ngspice_tools import BenchError, deck, run, values

BENCHES = pathlib.Path(__file__).resolve().parent
AGREEMENT_MV = 0.5


def measure(header, netlist, folder):
    calibration_header = re.sub(r"(?m)^\.temp\s+\S+", ".temp 25", header)
    if calibration_header == header and not re.search(r"(?m)^\.temp\s+25\b", header):
        raise BenchError("the header sets no temperature")
    first = values(run(deck(BENCHES / "trim_residual.sp", calibration_header, netlist, folder), folder, "calibrate"),
                   ["trim_code", "residual_mv"])
    code = int(round(first["trim_code"]))
    second = values(run(deck(BENCHES / "held_code.sp", header, netlist, folder, f".param trim_code={code}"), folder, "held"),
                    ["held_25_mv", "held_mv"])
    if abs(abs(second["held_25_mv"]) - first["residual_mv"]) > AGREEMENT_MV:
        raise BenchError(f"the held code reads {second['held_25_mv']:.3f} mV at 25 C where calibration left "
                         f"{first['residual_mv']:.3f} mV, so the two decks did not simulate the same sample")
    return {"trim_code": code, "residual_25_mv": first["residual_mv"], "residual_mv": abs(second["held_mv"])}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    try:
        figures = measure(header, os.environ["SIGNOFF_NETLIST"], folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
