"""Steady supply currents from the files that benches/leakage.sp and benches/awake.sp write."""

import os
import pathlib
import sys

import numpy as np

DATA = "leakage_currents.txt"
COLUMNS = ("time", "i(vsupply)", "i(vsupply_ao)", "i(vcells)")
AWAKE_DATA = "awake_currents.txt"
AWAKE_COLUMNS = ("time", "i(vsupply)", "i(vsupply_ao)")

# Two back-to-back windows, late in the 300 ns run; the later one gives the figure.
WINDOWS = ((100e-9, 200e-9), (200e-9, 300e-9))
STEADY = 0.05


class WindowError(Exception):
    pass


def read_currents(path, columns=COLUMNS):
    """Columns of a wrdata file with one time scale and vector names, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WindowError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(name.lower() for name in lines[0]) != columns:
        raise WindowError(f"{path} does not start with the columns {' '.join(columns)}")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise WindowError(f"{path}: {error}") from error
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(columns):
        raise WindowError(f"{path} has rows of the wrong length or too few rows")
    if not np.all(np.isfinite(rows)):
        raise WindowError(f"{path} holds a value that is not a number")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise WindowError(f"{path}: time does not increase")
    return {name: rows[:, index] for index, name in enumerate(columns)}


def window_mean(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise WindowError(f"window {start:g} to {stop:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def steady_current(time, values, windows=WINDOWS, tolerance=STEADY):
    """The mean over the last window, once it is within tolerance of the one before."""
    earlier, last = (window_mean(time, values, start, stop) for start, stop in windows)
    if last <= 0:
        raise WindowError(f"current of {last:g} A has the wrong sign")
    drift = abs(last - earlier) / last
    if drift > tolerance:
        raise WindowError(f"current not steady: {drift:.1%} between the windows, more than {tolerance:.0%}")
    return last


def figures(currents, windows=WINDOWS):
    """Gated current (all of VDD less what the keepers pass to the bitlines), always-on current,
    and the keepers' current into the bitlines over the last window."""
    time = currents["time"]
    gated = -currents["i(vsupply)"] - currents["i(vcells)"]
    always_on = -currents["i(vsupply_ao)"] + currents["i(vcells)"]
    return {"gated_na": 1e9 * steady_current(time, gated, windows),
            "always_on_na": 1e9 * steady_current(time, always_on, windows),
            "keeper_na": 1e9 * window_mean(time, currents["i(vcells)"], *windows[-1])}


def awake_figures(currents, windows=WINDOWS):
    """Always-on and main supply currents of the columns while powered up and idle."""
    time = currents["time"]
    return {"awake_ao_na": 1e9 * steady_current(time, -currents["i(vsupply_ao)"], windows),
            "awake_vdd_na": 1e9 * steady_current(time, -currents["i(vsupply)"], windows)}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        if argv[1:] == ["awake"]:
            found = awake_figures(read_currents(pathlib.Path(folder) / AWAKE_DATA, AWAKE_COLUMNS))
        elif argv[1:]:
            raise WindowError(f"unknown arguments {' '.join(argv[1:])}; give none or 'awake'")
        else:
            found = figures(read_currents(pathlib.Path(folder) / DATA))
    except WindowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
