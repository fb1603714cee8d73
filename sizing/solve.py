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
STARTS = 4
TRUST_STARTS = 2
SEED = 20240611
FEASIBLE = -1e-4
PREFERENCE = 0.03


class SizingError(Exception):
    pass


def constraints(targets):
    """(name, figure, kind, limit) for every equation the sizes must satisfy."""
    return [
        ("delay", "delay_ns", "max", targets["delay_ns"]),
        ("energy", "energy_fj", "max", targets["energy_fj"]),
        ("offset", "offset_mv", "max", targets["offset_mv"]),
        ("offset of the pair", "offset_pair_mv", "max", targets["offset_pair_mv"]),
        ("offset of the cross nfets", "offset_cn_mv", "max", targets["offset_cn_mv"]),
        ("offset of the cross pfets", "offset_cp_mv", "max", targets["offset_cp_mv"]),
        ("trim step low", "step_mv", "min", targets["step_low_mv"]),
        ("trim step high", "step_mv", "max", targets["step_high_mv"]),
        ("pair overdrive low", "overdrive_v", "min", targets["overdrive_low_v"]),
        ("pair overdrive high", "overdrive_v", "max", targets["overdrive_high_v"]),
        ("balance point", "strength", "min_figure", "strength_needed"),
        ("reset", "reset_ns", "max", targets["reset_ns"]),
        ("SAE energy", "sae_energy_fj", "max", targets["sae_energy_fj"]),
        ("wake", "wake_ns", "max", targets["wake_ns"]),
        ("droop", "droop_mv", "max", targets["droop_mv"]),
        ("sense dip", "sense_dip_mv", "max", targets["droop_mv"]),
        ("leakage", "header_leakage_na", "max", targets["leakage_na"] - SHIFTER_LEAKAGE_NA),
    ]


def margin(figures, kind, figure, limit):
    value = figures[figure]
    if kind == "max":
        return 1 - value / limit
    if kind == "min":
        return value / limit - 1
    return value / max(figures[limit], 1e-9) - 1


def margins(figures, targets):
    return {name: margin(figures, kind, figure, limit) for name, figure, kind, limit in constraints(targets)}


def objective(sizes, column):
    return sizes.gate_area(ELEMENTS) + DECAP_WEIGHT * column.decap(sizes) / column.fit.mim_area


class Problem:
    def __init__(self, column, targets, stacked, fixed=None, trust_region=None):
        self.column = column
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
            return self.column.figures(self.sizes(z))
        except (ValueError, ZeroDivisionError, OverflowError):
            return None

    def objective(self, z):
        return objective(self.sizes(z), self.column)

    def margins(self, z):
        figures = self.figures(z)
        listed = constraints(self.targets)
        if figures is None:
            return -np.ones(len(listed))
        values = np.array([margin(figures, kind, figure, limit) for _, figure, kind, limit in listed])
        return np.where(np.isfinite(values), values, -1.0)

    def violation(self, z):
        return float(np.sum(np.minimum(self.margins(z), 0.0) ** 2))

    def solve_from(self, start):
        z0 = np.clip(np.log(start.vector()), self.low, self.high)
        if self.violation(z0) > 0:
            # Find a feasible point first, then minimise the area from there.
            first = minimize(self.violation, z0, method="L-BFGS-B", bounds=list(zip(self.low, self.high)),
                             options={"maxiter": 300})
            z0 = first.x
        result = minimize(self.objective, z0, method="SLSQP", constraints=[{"type": "ineq", "fun": self.margins}],
                          bounds=list(zip(self.low, self.high)), options={"maxiter": 400, "ftol": 1e-9})
        sizes = self.sizes(result.x)
        figures = self.column.figures(sizes)
        return sizes, figures, margins(figures, self.targets)


def on_grid_lengths(sizes):
    """Lengths snapped to the grid. The header's goes up, because its leakage triples per 10 nm shorter."""
    fixed = {}
    for name in Sizes.names():
        if name.endswith("_l") and name != "decap_l":
            value = getattr(sizes, name)
            if name == "header_l":
                fixed[name] = kit.on_grid(math.ceil(value / kit.GRID - 1e-6) * kit.GRID)
            else:
                fixed[name] = kit.on_grid(value)
            fixed[name] = min(max(fixed[name], BOUNDS[name][0]), BOUNDS[name][1])
    return fixed


def solve(column, targets, start, trust=None):
    """Best feasible sizes on the grid, or an error naming what fails.

    The continuous problem is solved over both header forms and several starts; then the
    lengths are snapped to the grid, the widths solved again around them, and rounded.
    With trust, every size stays within that factor of the start and the header form is kept.
    """
    sizes, _ = solve_continuous(column, targets, start, trust)
    fixed = on_grid_lengths(sizes)
    problem = Problem(column, targets, sizes.stacked, fixed, region(start, trust))
    snapped, _, found = problem.solve_from(sizes.with_values(**fixed))
    if min(found.values()) < FEASIBLE:
        snapped = sizes.with_values(**fixed)
    snapped = snapped.rounded().with_values(**fixed)
    return snapped, column.figures(snapped)


def region(start, trust):
    if trust is None:
        return None
    return {name: (getattr(start, name) / trust, getattr(start, name) * trust) for name in Sizes.names()}


def solve_continuous(column, targets, start, trust=None):
    """Best feasible sizes over both header forms and several starts, or an error naming what fails."""
    rng = np.random.default_rng(SEED)
    best, closest = None, None
    forms = (start.stacked,) if trust else (False, True)
    for stacked in forms:
        problem = Problem(column, targets, stacked, trust_region=region(start, trust))
        origin = start.with_values(stacked=stacked)
        starts = [origin]
        for _ in range((STARTS if trust is None else TRUST_STARTS) - 1):
            factors = np.exp(rng.normal(0.0, 0.5 if trust is None else 0.1, len(problem.names)))
            starts.append(Sizes.from_vector(np.array(origin.vector()) * factors, stacked))
        for index, first in enumerate(starts):
            sizes, figures, found = problem.solve_from(first)
            worst = min(found.values())
            if worst >= FEASIBLE:
                area = objective(sizes, column)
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
        return closest[1], column.figures(closest[1])
    failing = sorted((value, name) for name, value in closest[2].items() if value < FEASIBLE)
    listed = ", ".join(f"{name} ({100 * value:+.1f} %)" for value, name in failing)
    raise SizingError(f"no sizes meet the targets at this corner; closest attempt misses: {listed}")
