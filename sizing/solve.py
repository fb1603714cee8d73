"""Least gate area under the equations, solved with scipy."""

import math

import numpy as np
from scipy.optimize import minimize

from . import kit
from .budgets import SHIFTER_LEAKAGE_NA
from .equations import ELEMENTS
from .geometry import BOUNDS, Sizes

# MIM sits on metal above the devices, so it only breaks ties in the objective.
DECAP_WEIGHT = 0.002
STARTS = 3
TRUST_STARTS = 1
SEED = 20240611
FEASIBLE = -1e-4
PREFERENCE = 0.03
DC_MARGIN = 0.005   # V inside the overdrive window, where the width adjustment leaves it alone
INSIDE = 0.5        # share of the tt step tolerance kept as margin for the equation's error


class SizingError(Exception):
    pass


class Setting:
    """The equations the solver sees: one Column per condition that carries a budget."""

    def __init__(self, chosen, columns, step_spread):
        self.chosen = chosen              # condition name where the DC targets hold
        self.columns = columns            # condition name -> Column
        self.step_spread = step_spread    # nominal condition -> (lowest, highest) step ratio over temperature

    def figures(self, sizes):
        return {name: column.figures(sizes) for name, column in self.columns.items()}

    def decap_area(self, sizes):
        column = self.columns[self.chosen]
        return column.decap(sizes) / column.fit.mim_area


def constraints(targets, setting):
    """(name, condition, figure, kind, limit) for every equation the sizes must satisfy.

    Each budget is taken at the condition where the plan sets it, and the DC targets at the
    chosen corner.
    """
    chosen = setting.chosen
    listed = [
        ("delay", "ss_m40", "delay_ns", "max", targets["delay_ns"]),
        ("energy", "tt_25", "energy_fj", "max", targets["energy_fj"]),
        ("SAE energy", "tt_25", "sae_energy_fj", "max", targets["sae_energy_fj"]),
        ("offset", "tt_25", "offset_mv", "max", targets["offset_mv"]),
        ("offset of the pair", "tt_25", "offset_pair_mv", "max", targets["offset_pair_mv"]),
        ("offset of the cross nfets", "tt_25", "offset_cn_mv", "max", targets["offset_cn_mv"]),
        ("offset of the cross pfets", "tt_25", "offset_cp_mv", "max", targets["offset_cp_mv"]),
        ("trim step at tt low", "tt_25", "step_mv", "min",
         targets["step_tt_mv"] - (1 - INSIDE) * targets["step_tt_tolerance_mv"]),
        ("trim step at tt high", "tt_25", "step_mv", "max",
         targets["step_tt_mv"] + (1 - INSIDE) * targets["step_tt_tolerance_mv"]),
        ("pair overdrive low", chosen, "overdrive_v", "min", targets["overdrive_min_v"] + DC_MARGIN),
        ("pair overdrive high", chosen, "overdrive_v", "max", targets["overdrive_max_v"] - DC_MARGIN),
        ("balance point", chosen, "strength", "min_figure", "strength_needed"),
        ("reset", "ss_m40", "reset_ns", "max", targets["reset_ns"]),
        ("wake", "ss_m40", "wake_ns", "max", targets["wake_ns"]),
        ("wake hot", "ss_105", "wake_ns", "max", targets["wake_ns"]),
        ("droop", "ss_m40", "droop_mv", "max", targets["droop_mv"]),
        ("droop hot", "ss_105", "droop_mv", "max", targets["droop_mv"]),
        ("sense dip", "ss_m40", "sense_dip_mv", "max", targets["droop_mv"]),
        ("leakage", chosen, "header_leakage_na", "max", targets["leakage_na"] - SHIFTER_LEAKAGE_NA),
    ]
    for name, (lowest, highest) in setting.step_spread.items():
        listed.append((f"trim step low over {name[:2]}", name, "step_mv", "min", targets["step_min_mv"] / lowest))
        listed.append((f"trim step high over {name[:2]}", name, "step_mv", "max", targets["step_max_mv"] / highest))
    return listed


def margin(figures, kind, figure, limit):
    value = figures[figure]
    if kind == "max":
        return 1 - value / limit
    if kind == "min":
        return value / limit - 1
    return value / max(figures[limit], 1e-9) - 1


def margins(figures, targets, setting):
    return {name: margin(figures[where], kind, figure, limit)
            for name, where, figure, kind, limit in constraints(targets, setting)}


def objective(sizes, setting):
    return sizes.gate_area(ELEMENTS) + DECAP_WEIGHT * setting.decap_area(sizes)


class Problem:
    def __init__(self, setting, targets, stacked, fixed=None, trust_region=None):
        self.setting = setting
        self.targets = targets
        self.stacked = stacked
        self.names = Sizes.names()
        low, high = [], []
        for name in self.names:
            bottom, top = BOUNDS[name]
            if trust_region:
                bottom, top = max(bottom, trust_region[name][0]), min(top, trust_region[name][1])
            if fixed and name in fixed:
                bottom = top = fixed[name]
            low.append(bottom)
            high.append(top)
        self.low, self.high = np.log(low), np.log(high)

    def sizes(self, z):
        return Sizes.from_vector(np.exp(np.clip(z, self.low, self.high)), self.stacked)

    def figures(self, z):
        try:
            return self.setting.figures(self.sizes(z))
        except (ValueError, ZeroDivisionError, OverflowError):
            return None

    def objective(self, z):
        return objective(self.sizes(z), self.setting)

    def margins(self, z):
        figures = self.figures(z)
        listed = constraints(self.targets, self.setting)
        if figures is None:
            return -np.ones(len(listed))
        values = np.array([margin(figures[where], kind, figure, limit) for _, where, figure, kind, limit in listed])
        return np.where(np.isfinite(values), values, -1.0)

    def most_feasible(self, z0):
        """Raise the smallest margin as far as it goes: maximise t with every margin >= t."""
        bounds = list(zip(self.low, self.high)) + [(-10.0, 1.0)]
        x0 = np.append(z0, min(self.margins(z0)))
        result = minimize(lambda x: -x[-1], x0, method="SLSQP", bounds=bounds,
                          constraints=[{"type": "ineq", "fun": lambda x: self.margins(x[:-1]) - x[-1]}],
                          options={"maxiter": 300, "ftol": 1e-10})
        return result.x[:-1]

    def solve_from(self, start):
        z0 = np.clip(np.log(start.vector()), self.low, self.high)
        if min(self.margins(z0)) < 0:
            # Find a feasible point first, then minimise the area from there.
            z0 = self.most_feasible(z0)
        result = minimize(self.objective, z0, method="SLSQP", constraints=[{"type": "ineq", "fun": self.margins}],
                          bounds=list(zip(self.low, self.high)), options={"maxiter": 400, "ftol": 1e-9})
        sizes = self.sizes(result.x)
        figures = self.setting.figures(sizes)
        return sizes, figures, margins(figures, self.targets, self.setting)


def on_grid_lengths(sizes, previous=None):
    """Lengths snapped to the grid. The header's goes up, because its leakage triples per 10 nm shorter.

    A length within one grid step of the last one keeps it, so the loop does not flip between
    two neighbouring grid points.
    """
    fixed = {}
    for name in Sizes.names():
        if name.endswith("_l") and name != "decap_l":
            value = getattr(sizes, name)
            if name == "header_l":
                fixed[name] = kit.on_grid(math.ceil(value / kit.GRID - 1e-6) * kit.GRID)
            else:
                if previous is not None and abs(value - getattr(previous, name)) < kit.GRID:
                    fixed[name] = getattr(previous, name)
                else:
                    fixed[name] = kit.on_grid(value)
            fixed[name] = min(max(fixed[name], BOUNDS[name][0]), BOUNDS[name][1])
    return fixed


def solve(setting, targets, start, trust=None):
    """Best feasible sizes on the grid, or an error naming what fails.

    The continuous problem is solved over both header forms and several starts; then the
    lengths are snapped to the grid, the widths solved again around them, and rounded.
    With trust, every size stays within that factor of the start and the header form is kept.
    """
    sizes, _ = solve_continuous(setting, targets, start, trust)
    fixed = on_grid_lengths(sizes, start if sizes.stacked == start.stacked else None)
    problem = Problem(setting, targets, sizes.stacked, fixed, region(start, trust))
    snapped, _, found = problem.solve_from(sizes.with_values(**fixed))
    if min(found.values()) < FEASIBLE:
        snapped = sizes.with_values(**fixed)
    snapped = snapped.rounded().with_values(**fixed)
    return snapped, setting.figures(snapped)


def region(start, trust):
    if trust is None:
        return None
    return {name: (getattr(start, name) / trust, getattr(start, name) * trust) for name in Sizes.names()}


def solve_continuous(setting, targets, start, trust=None):
    """Best feasible sizes over both header forms and several starts, or an error naming what fails."""
    rng = np.random.default_rng(SEED)
    best, closest = None, None
    forms = (start.stacked,) if trust else (False, True)
    for stacked in forms:
        problem = Problem(setting, targets, stacked, trust_region=region(start, trust))
        origin = start.with_values(stacked=stacked)
        starts = [origin]
        for _ in range((STARTS if trust is None else TRUST_STARTS) - 1):
            factors = np.exp(rng.normal(0.0, 0.5 if trust is None else 0.1, len(problem.names)))
            starts.append(Sizes.from_vector(np.array(origin.vector()) * factors, stacked))
        for index, first in enumerate(starts):
            sizes, figures, found = problem.solve_from(first)
            worst = min(found.values())
            if worst >= FEASIBLE:
                area = objective(sizes, setting)
                # Another local optimum must beat the one reached from the present sizes by
                # a clear margin, or the loop would hop between near-equal designs.
                if stacked == start.stacked and index == 0:
                    area *= 1 - PREFERENCE
                if best is None or area < best[0]:
                    best = (area, sizes, figures)
            elif closest is None or worst > closest[0]:
                closest = (worst, sizes, found)
    if best is not None:
        return best[1], best[2]
    if trust is not None:
        # Inside a trust region the least violation is the next step; the loop corrects the rest.
        return closest[1], setting.figures(closest[1])
    failing = sorted((value, name) for name, value in closest[2].items() if value < FEASIBLE)
    listed = ", ".join(f"{name} ({100 * value:+.1f} %)" for value, name in failing)
    raise SizingError(f"no sizes meet the targets at this corner; closest attempt misses: {listed}")
