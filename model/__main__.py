"""python3 -m model transfer: the trim transfer tables of the logic bench, from the model bench."""

import argparse
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/klovis_sense.toml"
CORNERS = ("tt", "ss", "ff")
RUNS = ROOT / "build" / "signoff" / "klovis_sense.sim.model" / "spec" / "model"
TABLES = ROOT / "tests" / "cases" / "logic"


def transfer(corners):
    TABLES.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        written = RUNS / corner / "transfer.txt"
        written.unlink(missing_ok=True)
        done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner], cwd=ROOT)
        if done.returncode or not written.is_file():
            print(f"error: the model bench at {corner} wrote no {written}", file=sys.stderr)
            return 1
        shutil.copyfile(written, TABLES / f"trim_transfer_{corner}.txt")
        print(f"wrote {TABLES / f'trim_transfer_{corner}.txt'}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("action", choices=["transfer"])
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner; all three by default")
    arguments = parser.parse_args()
    return transfer(arguments.corner or CORNERS)


if __name__ == "__main__":
    sys.exit(main())
