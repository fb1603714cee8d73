#!/usr/bin/env python3
"""Residual offset at the row temperature with the code that calibration found at 25 C.

Calibration runs in the trim logic through d_cosim, whose Icarus image can run only once in an
ngspice session, so the temperature cannot change after it. We therefore run two decks on the
same mismatch sample: trim_residual.sp at 25 C gives the code and the trip with it, then
held_code.sp holds that code, reads 0.25 mV either side of that trip at 25 C, which shows that
both decks drew the same sample, and searches the trip at the row temperature.

With --forced the column has no mismatch, and a split near each end of the trim range is forced
onto the bitlines through calibration instead: 0.85 of the trip at code +15 or -15, measured at
25 C. The figure is then the trip at the row temperature less the forced split, for the worse
of the two signs.
"""

import argparse
import os
import pathlib
import re
import sys

from ngspice_tools import BenchError, deck, run, values

BENCHES = pathlib.Path(__file__).resolve().parent
CHECK_MARGIN_MV = 0.25
SEARCH_SPAN_MV = 16.0
SEARCH_STEPS = 9
FORCED_FRACTION = 0.85


def at_25(header):
    """The row's header with its temperature set to 25 C, where calibration and the range are taken."""
    text, count = re.subn(r"(?m)^\.temp\s+\S+", ".temp 25", header)
    if count == 0:
        raise BenchError("the header sets no temperature")
    return text


def calibrate(header, netlist, folder, name, forced_mv=0.0, column=None):
    """Code that the logic finds at 25 C, and the trip in mV with that code."""
    extra = f".param forced_split={forced_mv / 1000:.9g}" if forced_mv else ""
    text = deck(BENCHES / "trim_residual.sp", at_25(header), netlist, folder, extra, column)
    found = values(run(text, folder, name), ["trim_code", "trip_mv"])
    return int(round(found["trim_code"])), found["trip_mv"]


def held(header, netlist, folder, name, code, center_mv, check_mv=None, column=None):
    """Trip in mV with the code held, searched about center_mv at the header's temperature."""
    extra = (f".param trim_code={code} search_center={center_mv / 1000:.9g} "
             f"search_span={SEARCH_SPAN_MV / 1000:g} search_steps={SEARCH_STEPS}")
    if check_mv is not None:
        extra += f"\n.param check_split={check_mv / 1000:.9g} check_margin={CHECK_MARGIN_MV / 1000:g}"
    text = deck(BENCHES / "held_code.sp", header, netlist, folder, extra, column)
    return values(run(text, folder, name), ["held_mv"])["held_mv"]


def measure(header, netlist, folder, column=None):
    code, trip_25 = calibrate(header, netlist, folder, "calibrate", column=column)
    trip = held(header, netlist, folder, "held", code, 0.0, check_mv=trip_25, column=column)
    return {"trim_code": code, "residual_25_mv": abs(trip_25), "residual_mv": abs(trip)}


def trim_range(header, netlist, folder, column=None):
    """Trips in mV at codes +15 and -15 at 25 C, over the held deck's own +-100 mV search."""
    trips = {}
    for code, sign in ((15, "plus"), (-15, "minus")):
        text = deck(BENCHES / "held_code.sp", at_25(header), netlist, folder, f".param trim_code={code}", column)
        trips[sign] = values(run(text, folder, f"range_{sign}"), ["held_mv"])["held_mv"]
    if not trips["plus"] > 0 > trips["minus"]:
        raise BenchError(f"codes +15 and -15 trip at {trips['plus']:.3f} and {trips['minus']:.3f} mV, "
                         "not either side of 0")
    return trips


def measure_forced(header, netlist, folder, column=None):
    figures = {}
    for sign, trip_15 in trim_range(header, netlist, folder, column).items():
        forced = FORCED_FRACTION * trip_15
        code, trip_25 = calibrate(header, netlist, folder, f"calibrate_{sign}", forced, column)
        trip = held(header, netlist, folder, f"held_{sign}", code, forced, check_mv=trip_25, column=column)
        figures[f"forced_{sign}_mv"] = forced
        figures[f"trim_code_{sign}"] = code
        figures[f"residual_25_{sign}_mv"] = trip_25 - forced
        figures[f"residual_{sign}_mv"] = trip - forced
    figures["residual_mv"] = max(abs(figures["residual_plus_mv"]), abs(figures["residual_minus_mv"]))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--forced", action="store_true", help="force a split near each end of the trim range")
    arguments = parser.parse_args()

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    try:
        figures = (measure_forced if arguments.forced else measure)(header, os.environ["SIGNOFF_NETLIST"], folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
