"""Command line of the sizing flow: python3 -m sizing --corner ss."""

import argparse
import json
import sys
from pathlib import Path

from . import kit
from .budgets import BUDGETS
from . import flow
from .flow import MAX_ITERATIONS
from .kit import KitError
from .solve import SizingError
from .spice import SpiceError

SUMMARY = ("offset_mv", "step_mv", "end_step_mv", "range_mv", "delay_ns", "energy_fj", "wake_ns",
           "droop_mv", "leakage_na", "overdrive_v", "reset_ns")


def rounded(values, digits=4):
    return {key: float(f"{value:.{digits}g}") for key, value in values.items()}


def document(result, corner, command, targets, calibration):
    sizes = result["sizes"]
    data = {"generated": f"by `{command}`; do not edit, rerun the flow"}
    data.update(sizes.blocks())
    data["corner"] = corner
    data["iterations"] = result["iterations"]
    data["predicted"] = {
        "source": "model: first-order equations with coefficients fitted to ngspice at each condition",
        "conditions": {name: rounded(figures) for name, figures in result["predicted"].items()},
    }
    data["checked"] = {
        "source": "the flow's own core and header decks in ngspice (transistors, estimated loads)",
        "conditions": {name: rounded(figures) for name, figures in result["checked"].items()},
    }
    data["internal_targets"] = rounded(targets)
    data["calibration"] = {name: rounded(factors) for name, factors in calibration.items()}
    data["run"] = {"wall_s": round(result["wall_s"], 1), "cpu_s": round(result["cpu_s"], 1)}
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    parser.add_argument("--corner", default="ss", choices=sorted(kit.CORNERS))
    parser.add_argument("--build", default="build/size")
    parser.add_argument("--out", default="sizing/sizes.json")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--max-iterations", type=int, default=MAX_ITERATIONS)
    parser.add_argument("--budget", action="append", default=[], metavar="NAME=VALUE",
                        help="override one design budget, for example delay_ns=0.5")
    parser.add_argument("--command", default=None, help="the command to name in the output")
    args = parser.parse_args(argv)

    budgets = dict(BUDGETS)
    for item in args.budget:
        name, _, value = item.partition("=")
        if name not in budgets or not value:
            parser.error(f"unknown budget {item}; known: {', '.join(budgets)}")
        budgets[name] = float(value)

    command = args.command or f"make size CORNER={args.corner}"
    sizing = flow.Flow(args.corner, Path(args.build) / args.corner, args.jobs, budgets,
                       max_iterations=args.max_iterations)
    try:
        result = sizing.run()
    except (SizingError, SpiceError, KitError) as error:
        print(f"sizing failed after {sizing.decks_run} ngspice runs: {error}", file=sys.stderr)
        return 1

    data = document(result, args.corner, command, sizing.targets, sizing.calibration)
    out = Path(args.out)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out} after {result['iterations']} iterations, {result['wall_s']:.0f} s wall, "
          f"{result['cpu_s']:.0f} s CPU, {sizing.decks_run} ngspice runs")
    for name in ("ss_m40", "tt_25", "ff_105"):
        figures = result["predicted"][name]
        print(f"  {name}: " + ", ".join(f"{key} {figures[key]:.3g}" for key in SUMMARY))
    return 0


if __name__ == "__main__":
    sys.exit(main())
