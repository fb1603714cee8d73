#!/usr/bin/env python3
"""Runs the power-domain block benches at each corner and holds them to their targets.

Each deck is written for tt at 25 C. The script swaps in the corner's model files,
supplies and temperature, runs ngspice and reads the "name = value" lines.
"""

import argparse
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# name, process, VDD, VDD_AO, temperature
CORNERS = [
    ("tt", "tt", 1.80, 1.80, 25),
    ("ss_cold", "ss", 1.62, 1.62, -40),
    ("ss_hot", "ss", 1.62, 1.62, 105),
    ("ff_hot", "ff", 1.98, 1.98, 105),
    ("ff_hot_ao162", "ff", 1.98, 1.62, 105),
    ("ff_hot_vdd162_ao198", "ff", 1.62, 1.98, 105),
    ("ss_cold_ao198", "ss", 1.62, 1.98, -40),
    ("ss_cold_vdd198_ao162", "ss", 1.98, 1.62, -40),
]

# resistor and capacitor corner that goes with each process corner
RESCAP = {"tt": "nom", "ss": "high", "ff": "low"}
RESCAP_FILES = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}

# deck: {figure: (min, max, corners it applies to, or None for every corner)}
TARGETS = {
    "power_gate": {
        "gated_na": (None, 50.0, None),
        "always_on_na": (None, None, None),
        "level_error_mv": (None, 10.0, None),
        "wake_ns": (None, 1.5, None),
        "droop_mv": (None, 40.0, None),
        "burst_dip_mv": (None, None, None),
    },
    "precharge_eq": {
        "restore_mv": (None, 2.0, None),
        "equalize_mv": (None, 1.0, None),
        "develop_split_mv": (None, None, None),
        "keeper_drop_mv": (None, 50.0, None),
        "forced_off_mv": (None, 5.0, None),
        "pre_b_fj": (None, 45.0, ("tt",)),
        "pre_b_input_ff": (None, None, None),
    },
    "pfet_leakage": {
        "ioff_l015_na_um": (None, None, None),
        "ioff_l018_na_um": (None, None, None),
        "ioff_l030_na_um": (None, None, None),
    },
    "column_mux": {
        "lag_ps": (None, 50.0, None),
        "split_loss_mv": (None, None, None),
        "select_disturb_mv": (None, 1.0, None),
        "select_fj": (None, 40.0, ("tt",)),
    },
}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def corner_deck(text, process, vdd, vdd_ao, temp):
    text = text.replace("parameters_fet_tt.spice", f"parameters_fet_{process}.spice")
    text = text.replace("corners/tt.spice", f"corners/{process}.spice")
    text = text.replace("corners/tt/", f"corners/{process}/")
    text = text.replace("parameters_res_nom.spice", f"parameters_res_{RESCAP[process]}.spice")
    text = text.replace("parameters_cap_nom.spice", f"parameters_cap_{RESCAP[process]}.spice")
    text = text.replace("res_typical__cap_typical", RESCAP_FILES[RESCAP[process]])
    text, count_param = re.subn(r"^\.param vdd=\S+ vdd_ao=\S+$",
                                f".param vdd={vdd} vdd_ao={vdd_ao}", text, flags=re.M)
    text, count_temp = re.subn(r"^\.temp \S+$", f".temp {temp}", text, flags=re.M)
    if count_param != 1 or count_temp != 1:
        raise SystemExit("deck lacks its '.param vdd= vdd_ao=' or '.temp' line")
    return text


def run(deck, corner, outdir):
    name, process, vdd, vdd_ao, temp = corner
    text = (HERE / f"{deck}.sp").read_text()
    text = text.replace("../../design/", f"{ROOT}/design/")
    folder = outdir / deck
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(corner_deck(text, process, vdd, vdd_ao, temp))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    code = result.returncode
    # ngspice carries on after some errors, so any error line voids the run
    if code == 0 and re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        code = -1
    return code, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("decks", nargs="*", default=list(TARGETS))
    parser.add_argument("--out", default=str(ROOT / "build" / "power" / "blocks"))
    parser.add_argument("--corners", default=",".join(c[0] for c in CORNERS))
    args = parser.parse_args()
    chosen = args.corners.split(",")
    unknown = set(chosen) - {c[0] for c in CORNERS}
    if unknown:
        raise SystemExit(f"unknown corner: {', '.join(sorted(unknown))}")
    outdir = pathlib.Path(args.out)
    outdir.mkdir(parents=True, exist_ok=True)
    table = []
    misses = 0
    for deck in args.decks:
        if deck not in TARGETS:
            raise SystemExit(f"unknown deck: {deck}")
        names = list(TARGETS[deck])
        table += [f"## {deck}", "| corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for corner in CORNERS:
            if corner[0] not in chosen:
                continue
            code, figures = run(deck, corner, outdir)
            cells = []
            for figure in names:
                low, high, only = TARGETS[deck][figure]
                if only is not None and corner[0] not in only:
                    low = high = None
                if figure not in figures:
                    cells.append("missing")
                    misses += 1
                    continue
                value = figures[figure]
                bad = (low is not None and value < low) or (high is not None and value > high)
                misses += bad
                cells.append(f"{value:.4g}" + (" MISS" if bad else ""))
            if code != 0:
                cells.append(f"ngspice exit {code}")
                misses += 1
            table.append(f"| {corner[0]} | " + " | ".join(cells) + " |")
        table.append("")
    if misses:
        table.append(f"{misses} figures missed their target or did not run")
    (outdir / "results.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
