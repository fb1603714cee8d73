"""Steady supply currents from the files that the leakage decks and benches/awake.sp write."""

import os
import pathlib
import sys

import numpy as np

DATA = "leakage_currents.txt"
COLUMNS = ("time", "i(vsupply)", "i(vsupply_ao)", "i(vcells)", "i(vao_gate)", "i(vao_latch)", "i(vao_trim)")
AWAKE_DATA = "awake_currents.txt"
AWAKE_COLUMNS = ("time", "i(vsupply)", "i(vsupply_ao)")
LOGIC_DATA = "logic_currents.txt"
LOGIC_COLUMNS = ("time", "i(vsupply_ao)")
LOGIC_STATE = "logic_state.txt"
LOGIC_OUTPUTS = ("reset_n", "pd_sync", "cal", "cal_done") + tuple(f"ts{c}" for c in range(8)) + tuple(f"tm{b}" for b in range(32))
LOGIC_STATE_COLUMNS = ("time", "v(vdd_ao)") + tuple(f"v(xlogic.{name})" for name in LOGIC_OUTPUTS)

# Two back-to-back windows, late in the 300 ns run; the later one gives the figure.
WINDOWS = ((100e-9, 200e-9), (200e-9, 300e-9))
# The logic's run lasts 600 ns, so that a calibration can finish before its windows.
LOGIC_WINDOWS = ((400e-9, 500e-9), (500e-9, 600e-9))
STEADY = 0.05

# The three always-on feeds must carry all of the always-on supply current
FEED_BALANCE = 0.01

# Register and output levels: a 1 above 0.9 of VDD_AO, a 0 below 0.1
HIGH = 0.9
LOW = 0.1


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
    """Gated current (all of VDD less what the keepers pass to the bitlines), and the columns'
    always-on groups: the keepers' current into the bitlines and the three VDD_AO feeds."""
    time = currents["time"]
    gated = -currents["i(vsupply)"] - currents["i(vcells)"]
    always_on = -currents["i(vsupply_ao)"]
    feeds = currents["i(vao_gate)"] + currents["i(vao_latch)"] + currents["i(vao_trim)"]
    supplied, fed = (window_mean(time, values, *windows[-1]) for values in (always_on, feeds))
    if abs(supplied - fed) > FEED_BALANCE * abs(supplied):
        raise WindowError(f"the always-on feeds carry {1e9 * fed:.4g} nA of the {1e9 * supplied:.4g} nA "
                          "from VDD_AO, so a load is not on any feed")
    return {"gated_na": 1e9 * steady_current(time, gated, windows),
            "keepers_na": 1e9 * steady_current(time, currents["i(vcells)"], windows),
            "pd_inverters_na": 1e9 * steady_current(time, currents["i(vao_gate)"], windows),
            "dout_drivers_na": 1e9 * steady_current(time, currents["i(vao_latch)"], windows),
            "trim_drivers_na": 1e9 * steady_current(time, currents["i(vao_trim)"], windows)}


def logic_figure(currents, windows=LOGIC_WINDOWS):
    """The logic's current from VDD_AO over the last window."""
    return {"logic_na": 1e9 * steady_current(currents["time"], -currents["i(vsupply_ao)"], windows)}


def expected_state(coded):
    """Register and output levels after the logic deck's sequence: reset released and codes 0, or
    the calibration that leaves -15 (TS 1, TM 15) on even columns and +15 on odd ones."""
    levels = {"reset_n": 1, "pd_sync": 1, "cal": 0, "cal_done": int(coded)}
    levels |= {f"ts{c}": int(coded and c % 2 == 0) for c in range(8)}
    levels |= {f"tm{b}": int(coded) for b in range(32)}
    return levels


def check_state(table, expected):
    """Every level at the end of the run is at the rail that the state expects."""
    supply = table["v(vdd_ao)"][-1]
    if supply <= 0:
        raise WindowError(f"VDD_AO is {supply:g} V at the end of the run")
    if missing := [name for name in expected if f"v(xlogic.{name})" not in table]:
        raise WindowError(f"no level for {', '.join(missing)}")
    wrong = []
    for name, bit in expected.items():
        level = table[f"v(xlogic.{name})"][-1] / supply
        if not (level > HIGH if bit else level < LOW):
            wrong.append(f"{name} at {level:.2f} of VDD_AO, expected {bit}")
    if wrong:
        raise WindowError("the logic is not in the state of the figure: " + ", ".join(wrong))


GROUPS = ("keepers_na", "pd_inverters_na", "dout_drivers_na", "trim_drivers_na", "logic_na")


def always_on(found):
    """The groups' sum."""
    if missing := [name for name in GROUPS if name not in found]:
        raise WindowError(f"no {', '.join(missing)} for the always-on sum")
    return sum(found[name] for name in GROUPS)


def awake_figures(currents, windows=WINDOWS):
    """Always-on and main supply currents of the columns while powered up and idle."""
    time = currents["time"]
    return {"awake_ao_na": 1e9 * steady_current(time, -currents["i(vsupply_ao)"], windows),
            "awake_vdd_na": 1e9 * steady_current(time, -currents["i(vsupply)"], windows)}


def main(argv):
    """Post script of the awake bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        if argv[1:] != ["awake"]:
            raise WindowError(f"unknown arguments {' '.join(argv[1:])}; give 'awake'")
        found = awake_figures(read_currents(pathlib.Path(folder) / AWAKE_DATA, AWAKE_COLUMNS))
    except WindowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
