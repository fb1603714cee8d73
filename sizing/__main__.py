"""Command line of the sizing flow: python3 -m sizing --corner ss."""

import argparse
import json
import sys
from pathlib import Path

from . import flow, kit
from .budgets import BUDGETS
from .flow import MAX_ITERATIONS
from .kit import KitError
from .netlist import NetlistError
from .solve import SizingError
from .spice import SpiceError

SUMMARY = ("offset_mv", "step_mv", "range_mv", "delay_ns", "small_ns", "reset_ns", "energy_fj", "dip_mv",
           "wake_ns", "leakage_na", "overdrive_v")


def rounded(values, digits=4):
    return {key: float(f"{value:.{digits}g}") for key, value in values.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


def document(result, corner, command, targets):
    sizes = result["sizes"]
    data = {"generated": f"by `{command}`; do not edit, rerun the flow"}
    data.update(sizes.blocks())
    data["short_l"] = sizes.short_l
    data["corner"] = corner
    data["iterations"] = result["iterations"]
    data["predicted"] = {
        "source": "model: the first-order equations with the coefficients and deck factors of the "
                  "iteration before, at these sizes",
        "conditions": {name: rounded(figures) for name, figures in result["predicted"].items()},
    }
    data["checked"] = {
        "source": "schematic: the flow's decks of the block files in design/ with these sizes",
        "conditions": {name: rounded(figures) for name, figures in {**result["deck"], **result["extra"]}.items()},
        "budgets": rounded(result["checked"]["column"]),
    }
    data["internal_targets"] = rounded(targets)
    data["coefficients"] = {name: rounded(values) for name, values in result["coefficients"].items()}
    data["calibration"] = {name: rounded(factors) for name, factors in result["calibration"].items()}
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
    except (SizingError, SpiceError, KitError, NetlistError) as error:
        print(f"sizing failed after {sizing.decks_run} ngspice runs: {error}", file=sys.stderr)
        return 1

    data = document(result, args.corner, command, sizing.targets)
    out = Path(args.out)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out} after {result['iterations']} iterations, {result['wall_s']:.0f} s wall, "
          f"{result['cpu_s']:.0f} s CPU, {sizing.decks_run} ngspice runs")
    for name in ("ss_m40", "tt_25", "ff_105"):
        figures = result["predicted"][name]
        print(f"  {name}: " + ", ".join(f"{key} {figures[key]:.3g}" for key in SUMMARY if key in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
