"""Least gate area under the equations, solved with scipy."""

import math

import numpy as np
from scipy.optimize import minimize

from . import kit, netlist
from .geometry import BOUNDS, Sizes

# MIM sits on metal above the devices, so it only breaks ties in the objective.
DECAP_WEIGHT = 0.002
STARTS = 3
SEED = 20240611
FEASIBLE = -1e-4
DC_MARGIN = 0.005   # V inside the overdrive window, where the width adjustment leaves it alone
CORNERS = ("tt", "ss", "ff")


class SizingError(Exception):
    pass


def drift_figures(columns, sizes, search_error):
    """For each process corner: half the 25 C step plus the search error, plus the worst change of
    the code 15 offset from 25 C to either end, plus the offset's own drift, mV.

    The offset's own drift is that of a sample at the end of the trim range whose offset is made
    of the pair's and the cross nfets' mismatch in proportion to their variances, each part
    moving with its own input-referred weight.
    """
    found = {}
    for corner in CORNERS:
        middle = columns[f"{corner}_25"].figures(sizes)
        worst = 0.0
        for end in ("m40", "105"):
            figures = columns[f"{corner}_{end}"].figures(sizes)
            gain = abs(figures["range_mv"] - middle["range_mv"])
            variance = middle["offset_pair_mv"] ** 2 + middle["offset_cn_mv"] ** 2 + middle["offset_rest_mv"] ** 2
            moved = 0.0
            for part, weight in (("offset_pair_mv", "weight_in"), ("offset_cn_mv", "weight_cn")):
                share = middle[part] ** 2 / variance
                moved += share * abs(figures[weight] / middle[weight] - 1)
            worst = max(worst, gain + middle["range_mv"] * moved)
        found[corner] = middle["step_mv"] / 2 + search_error + worst
    return found


class Setting:
    """The equations the solver sees: one Column per condition that carries a budget."""

    def __init__(self, chosen, columns, targets):
        self.chosen = chosen
        self.columns = columns
        self.targets = targets

    def figures(self, sizes):
        found = {name: column.figures(sizes) for name, column in self.columns.items()}
        drift = drift_figures(self.columns, sizes, self.targets["search_error_mv"])
        slow = found["ss_25"]
        found["column"] = {
            **{f"drift_{corner}_mv": value for corner, value in drift.items()},
            "range_sigmas": slow["range_mv"] / slow["offset_mv"],
        }
        return found

    def decap_area(self, sizes):
        column = self.columns[self.chosen]
        return column.decap(sizes) / column.fit.mim_area


def constraints(targets, chosen="ss_m40"):
    """(name, condition, figure, kind, limit) for every equation the sizes must satisfy.

    Each budget is taken where the plan sets it, and the DC target at the chosen corner.
    """
    listed = [
        ("offset", "tt_25", "offset_mv", "max", targets["offset_mv"]),
        ("trim range", "column", "range_sigmas", "min", targets["range_sigma"]),
        ("delay cold", "ss_m40", "delay_ns", "max", targets["delay_ns"]),
        ("delay hot", "ss_105", "delay_ns", "max", targets["delay_ns"]),
        ("decision", "ss_m40", "small_ns", "max", targets["decision_ns"]),
        ("energy", "tt_25", "energy_fj", "max", targets["energy_fj"]),
        ("far-code read", "tt_25", "range_mv", "max", targets["far_code_mv"]),
        ("pair overdrive low", chosen, "overdrive_v", "min", targets["overdrive_min_v"] + DC_MARGIN),
        ("pair overdrive high", chosen, "overdrive_v", "max", targets["overdrive_max_v"] - DC_MARGIN),
        ("leakage", kit.LEAKAGE.name, "leakage_na", "max", targets["leakage_na"]),
    ]
    for corner in CORNERS:
        listed.append((f"trim step at {corner}", f"{corner}_25", "step_mv", "max", targets["step_mv"]))
        listed.append((f"drift at {corner}", "column", f"drift_{corner}_mv", "max", targets["drift_mv"]))
    for where in ("ss_m40", "ss_105", "tt_25"):
        listed.append((f"reset at {where}", where, "reset_ns", "max", targets["reset_ns"]))
        listed.append((f"dip at {where}", where, "dip_mv", "max", targets["dip_mv"]))
    for where in ("ss_m40", "ss_105"):
        listed.append((f"wake at {where}", where, "wake_ns", "max", targets["wake_ns"]))
        listed.append((f"droop at {where}", where, "droop_mv", "max", targets["droop_mv"]))
    return listed


def margin(figures, kind, figure, limit):
    value = figures[figure]
    if kind == "max":
        return 1 - value / limit
    return value / limit - 1


def margins(figures, targets, chosen="ss_m40"):
    return {name: margin(figures[where], kind, figure, limit)
            for name, where, figure, kind, limit in constraints(targets, chosen)}


def objective(sizes, setting):
    return sizes.gate_area() + DECAP_WEIGHT * setting.decap_area(sizes)


class Problem:
    def __init__(self, setting, targets, fixed=None, trust_region=None, short_l=0.034):
        self.setting = setting
        self.targets = targets
        self.short_l = short_l
        self.names = Sizes.names()
        self.listed = constraints(targets, setting.chosen)
        low, high = [], []
        for name in self.names:
            bottom, top = BOUNDS[name]
            if trust_region:
                bottom, top = max(bottom, trust_region[name][0]), min(top, trust_region[name][1])
            if fixed and name in fixed:
                bottom = top = fixed[name]
            low.append(bottom)
            high.append(max(top, bottom))
        self.low, self.high = np.log(low), np.log(high)

    def sizes(self, z):
        return Sizes.from_vector(np.exp(np.clip(z, self.low, self.high)), self.short_l)

    def figures(self, z):
        try:
            return self.setting.figures(self.sizes(z))
        except (ValueError, ZeroDivisionError, OverflowError):
            return None

    def objective(self, z):
        return objective(self.sizes(z), self.setting)

    def margins(self, z):
        figures = self.figures(z)
        if figures is None:
            return -np.ones(len(self.listed))
        values = np.array([margin(figures[where], kind, figure, limit)
                           for _, where, figure, kind, limit in self.listed])
        return np.where(np.isfinite(values), values, -1.0)

    def most_feasible(self, z0):
        """Raise the smallest margin as far as it goes: maximise t with every margin >= t."""
        bounds = list(zip(self.low, self.high)) + [(-10.0, 1.0)]
        x0 = np.append(z0, min(self.margins(z0)))
        result = minimize(lambda x: -x[-1], x0, method="SLSQP", bounds=bounds,
                          constraints=[{"type": "ineq", "fun": lambda x: self.margins(x[:-1]) - x[-1]}],
                          options={"maxiter": 150, "ftol": 1e-10})
        return result.x[:-1]

    def improve(self, start, hard):
        """Least squares of the misses, with every constraint in hard kept met.

        Used where nothing is feasible: the budgets met now stay met, and the rest come as
        close as the equations allow.
        """
        z0 = np.clip(np.log(start.vector()), self.low, self.high)
        names = [name for name, *_ in self.listed]
        soft = np.array([name not in hard for name in names])

        def shortfall(z):
            values = self.margins(z)[soft]
            return float(np.sum(np.minimum(values, 0.0) ** 2)) + 1e-6 * self.objective(z) / self.objective(z0)

        held = [{"type": "ineq", "fun": lambda z: self.margins(z)[~soft]}] if (~soft).any() else []
        result = minimize(shortfall, z0, method="SLSQP", constraints=held, bounds=list(zip(self.low, self.high)),
                          options={"maxiter": 150, "ftol": 1e-10})
        z = result.x if min(self.margins(result.x)[~soft], default=0.0) >= FEASIBLE else z0
        sizes = self.sizes(z)
        figures = self.setting.figures(sizes)
        return sizes, figures, margins(figures, self.targets, self.setting.chosen)

    def best_together(self, start, names, hard):
        """The best worst margin of the named constraints with every constraint in hard kept met."""
        z0 = np.clip(np.log(start.vector()), self.low, self.high)
        listed = [item for item, *_ in self.listed]
        chosen = np.array([item in names for item in listed])
        keep = np.array([item in hard and item not in names for item in listed])
        bounds = list(zip(self.low, self.high)) + [(-10.0, 1.0)]
        x0 = np.append(z0, min(self.margins(z0)[chosen]))
        held = [{"type": "ineq", "fun": lambda x: self.margins(x[:-1])[chosen] - x[-1]}]
        if keep.any():
            held.append({"type": "ineq", "fun": lambda x: self.margins(x[:-1])[keep]})
        result = minimize(lambda x: -x[-1], x0, method="SLSQP", bounds=bounds, constraints=held,
                          options={"maxiter": 60, "ftol": 1e-8})
        margins_found = self.margins(result.x[:-1])
        if keep.any() and min(margins_found[keep]) < FEASIBLE:
            margins_found = self.margins(z0)
        return float(min(margins_found[chosen]))

    def solve_from(self, start):
        z0 = np.clip(np.log(start.vector()), self.low, self.high)
        if min(self.margins(z0)) < 0:
            # Find a feasible point first, then minimise the area from there.
            z0 = self.most_feasible(z0)
        if min(self.margins(z0)) < FEASIBLE:
            sizes = self.sizes(z0)
            figures = self.setting.figures(sizes)
            return sizes, figures, margins(figures, self.targets, self.setting.chosen)
        result = minimize(self.objective, z0, method="SLSQP", constraints=[{"type": "ineq", "fun": self.margins}],
                          bounds=list(zip(self.low, self.high)), options={"maxiter": 200, "ftol": 1e-9})
        sizes = self.sizes(result.x)
        figures = self.setting.figures(sizes)
        found = margins(figures, self.targets, self.setting.chosen)
        if min(found.values()) < FEASIBLE:
            # SLSQP may leave the feasible set on its last step; the feasible start is kept then.
            sizes = self.sizes(z0)
            figures = self.setting.figures(sizes)
            found = margins(figures, self.targets, self.setting.chosen)
        return sizes, figures, found


def on_grid_lengths(sizes, previous=None):
    """Lengths snapped to the grid. The header's goes up, because its leakage triples per 10 nm shorter.

    A length within one grid step of the last one keeps it, so the loop does not flip between
    two neighbouring grid points.
    """
    fixed = {}
    for name in Sizes.names():
        if name.endswith("_l") and name != "decap_l":
            value = getattr(sizes, name)
            grid = netlist.WEIGHT_GRID if name == "unit_l" else kit.GRID
            if name == "header_l":
                fixed[name] = round(math.ceil(value / grid - 1e-6) * grid, 3)
            elif previous is not None and abs(value - getattr(previous, name)) < grid:
                fixed[name] = getattr(previous, name)
            else:
                fixed[name] = round(round(value / grid) * grid, 3)
            fixed[name] = min(max(fixed[name], BOUNDS[name][0]), BOUNDS[name][1])
    return fixed


def region(start, trust):
    if trust is None:
        return None
    return {name: (getattr(start, name) / trust, getattr(start, name) * trust) for name in Sizes.names()}


def failing(found):
    listed = sorted((value, name) for name, value in found.items() if value < FEASIBLE)
    return ", ".join(f"{name} ({100 * value:+.1f} %)" for value, name in listed)


def solve(setting, targets, start, trust=None, hard=()):
    """Best feasible sizes on the grid, or, where none are feasible, the closest that keeps the
    constraints in hard met.

    The continuous problem is solved from several starts (one inside a trust region); then the
    lengths are snapped to the grid, the widths solved again around them, and rounded.
    """
    sizes, found = solve_continuous(setting, targets, start, trust, hard)
    fixed = on_grid_lengths(sizes, start)
    problem = Problem(setting, targets, fixed, region(start, trust), start.short_l)
    if min(found.values()) >= FEASIBLE:
        snapped, _, snapped_found = problem.solve_from(sizes.with_values(**fixed))
        if min(snapped_found.values()) < FEASIBLE:
            snapped = sizes.with_values(**fixed)
    else:
        snapped, _, _ = problem.improve(sizes.with_values(**fixed), set(hard))
    snapped = snapped.rounded().with_values(**fixed)
    return snapped, setting.figures(snapped), found


def solve_continuous(setting, targets, start, trust=None, hard=()):
    """Best feasible sizes over several starts, or the least violation if nothing is feasible."""
    rng = np.random.default_rng(SEED)
    problem = Problem(setting, targets, trust_region=region(start, trust), short_l=start.short_l)
    starts = [start]
    for _ in range((STARTS if trust is None else 1) - 1):
        factors = np.exp(rng.normal(0.0, 0.4, len(problem.names)))
        starts.append(Sizes.from_vector(np.array(start.vector()) * factors, start.short_l))
    best, closest = None, None
    for first in starts:
        sizes, figures, found = problem.solve_from(first)
        worst = min(found.values())
        if worst >= FEASIBLE:
            area = objective(sizes, setting)
            if best is None or area < best[0]:
                best = (area, sizes, found)
        elif closest is None or worst > closest[0]:
            closest = (worst, sizes, found)
    if best is not None:
        return best[1], best[2]
    sizes, _, found = problem.improve(start, set(hard))
    return sizes, found
