#!/usr/bin/env python3
"""Power-down current of the macro, each always-on group apart.

Two decks run one after the other. leakage.sp holds the eight columns with their bitlines and
gives the gated current and the columns' always-on groups; leakage_logic.sp holds trim_sar on the
kit's standard cells, whose 600 cells would make the columns' deck several times slower at its
0.5 ns step. always_on_na is the sum of the groups.

With --coded the logic deck alone runs through a calibration that leaves codes of -15 and +15,
outside sign-off, because those 60 clock edges at transistor level take minutes.
"""

import argparse
import os
import pathlib
import sys

import leakage_window as window
from ngspice_tools import BenchError, deck, kit_header, run, values

BENCHES = pathlib.Path(__file__).resolve().parent
LOGIC_NETLIST = BENCHES.parent / "build" / "power" / "trim_sar_held.spice"


def columns(header, netlist, folder):
    log = run(deck(BENCHES / "leakage.sp", header, netlist, folder), folder, "columns")
    found = window.figures(window.read_currents(folder / window.DATA))
    return found | values(log, ["bitline_drop_mv"])


def logic(header, folder, coded=False):
    if not LOGIC_NETLIST.is_file():
        raise BenchError(f"{LOGIC_NETLIST} is missing; run make registers")
    text = deck(BENCHES / "leakage_logic.sp", header, None, folder)
    if coded:
        text = text.replace(".param coded=0\n", ".param coded=1\n", 1)
        if ".param coded=1\n" not in text:
            raise BenchError("leakage_logic.sp sets no coded parameter")
    name = "logic_coded" if coded else "logic"
    run(text, folder, name)
    window.check_state(window.read_currents(folder / window.LOGIC_STATE, window.LOGIC_STATE_COLUMNS),
                       window.expected_state(coded))
    return window.logic_figure(window.read_currents(folder / window.LOGIC_DATA, window.LOGIC_COLUMNS))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--coded", action="store_true", help="the logic alone, after a calibration")
    parser.add_argument("--corner", default="ff", help="process corner, with --coded")
    parser.add_argument("--temp", type=float, default=105.0)
    parser.add_argument("--vdd", type=float, default=1.98)
    parser.add_argument("--vdd-ao", type=float, default=1.98)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/power/leakage_coded"))
    args = parser.parse_args(argv[1:])
    try:
        if args.coded:
            folder = args.out
            folder.mkdir(parents=True, exist_ok=True)
            header = kit_header(args.corner, args.temp, args.vdd, args.vdd_ao)
            found = logic(header, folder, coded=True)
            found = {"logic_coded_na": found["logic_na"]}
        else:
            if missing := [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]:
                raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            found = columns(header, os.environ["SIGNOFF_NETLIST"], folder)
            found |= logic(header, folder)
            found["always_on_na"] = window.always_on(found)
    except (BenchError, window.WindowError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
