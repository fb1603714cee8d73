"""The sizing loop: adjust widths for DC, fit coefficients, solve, check the corners, repeat."""

import os
import time
from pathlib import Path

from . import decks, devices, kit, spice
from .budgets import BUDGETS, SHIFTER_LEAKAGE_NA
from .equations import ELEMENTS, Column, Operating
from .geometry import BOUNDS, START
from .solve import DC_MARGIN, Setting, SizingError, solve

MAX_ITERATIONS = 16
MAX_ADJUST_STEPS = 8
OFF_CURRENT_FIT_LIMIT = 0.2
# A miss smaller than this share of its budget is within what the equations and the decks agree
# on from one iteration to the next, so it does not hold the loop open.
TOLERANCE = 0.02
MET = 0.01                   # a figure within this share of its internal target counts as met
SETTLED = 0.03               # the loop has settled when no size moves by more than this share
FLOOR = 0.3                  # an internal target pushed below this share of its budget is unreachable
GLOBAL_ITERATIONS = 2        # solves from several starts before the trust region takes over
TRUST = 0.2                  # then sizes move at most by 1 + TRUST / (iterations since)


def worst(results, kind):
    """Name of the worst entry of {name: value}: the largest for a 'max' limit, the smallest for 'min'."""
    if not results:
        raise SizingError("no results to pick a worst corner from")
    pick = max if kind == "max" else min
    return pick(sorted(results), key=lambda name: results[name])


def miss(results, kind, limit):
    """(worst name, amount by which it misses the limit, <= 0 when met)."""
    name = worst(results, kind)
    value = results[name]
    return name, (value - limit) if kind == "max" else (limit - value)


class Flow:
    def __init__(self, corner="ss", build="build/size", jobs=2, budgets=None, log=print,
                 max_iterations=MAX_ITERATIONS):
        if corner not in kit.CORNERS:
            raise SizingError(f"unknown corner {corner}; known: {', '.join(kit.CORNERS)}")
        self.corner = corner
        self.chosen = kit.nominal(corner)
        self.build = Path(build)
        self.jobs = jobs
        self.budgets = dict(BUDGETS if budgets is None else budgets)
        self.log = log
        self.max_iterations = max_iterations
        self.conditions = kit.all_conditions()
        self.nominals = [kit.nominal(name) for name in kit.CORNERS]
        self.targets = dict(self.budgets)
        self.calibration = {}         # condition name -> {group: deck over equation}
        self.operating_points = {}
        self.fits = None
        self.off_current = None
        self.decks_run = 0

    def run_decks(self, decks_to_run, folder):
        self.decks_run += len(decks_to_run)
        return spice.run(decks_to_run, self.build / folder, self.jobs)

    # coefficients

    def fit_devices(self):
        self.fits = devices.fit_conditions(self.conditions, self.build / "fits", self.jobs)
        self.decks_run += len(self.conditions) + 1
        self.off_current = devices.fit_leakage(self.build / "fits", self.jobs)
        for stacked, fit in self.off_current.items():
            if fit.worst_error() > OFF_CURRENT_FIT_LIMIT:
                form = "stacked" if stacked else "single"
                raise SizingError(f"off-current fit of the {form} header is off by "
                                  f"{100 * fit.worst_error():.0f} % at a fitted length")

    def operating(self, sizes, condition, folder):
        [(start, _), (meta, _)] = self.run_decks(
            [decks.integration_start(sizes, condition), decks.metastable(sizes, condition)], folder)
        return Operating.from_decks(sizes, self.fits[condition.name], start, meta)

    def calibration_for(self, condition):
        """Factors measured at this condition, else at its corner's own temperature."""
        factors = dict(self.calibration.get(kit.nominal(condition.corner.name).name, {}))
        factors.update(self.calibration.get(condition.name, {}))
        return factors

    def column(self, sizes, condition, folder, operating=None):
        operating = operating or self.operating(sizes, condition, folder)
        return Column(self.fits[condition.name], operating, self.off_current, self.targets,
                      self.calibration_for(condition))

    # adjust widths for DC

    def adjust_overdrive(self, sizes, folder):
        low = self.targets["overdrive_min_v"] + DC_MARGIN
        high = self.targets["overdrive_max_v"] - DC_MARGIN
        if low > high:
            raise SizingError(f"input pair overdrive window {low - DC_MARGIN:.3f} to "
                              f"{high + DC_MARGIN:.3f} V is empty")
        for _ in range(MAX_ADJUST_STEPS):
            [(start, _)] = self.run_decks([decks.integration_start(sizes, self.chosen)], folder)
            overdrive = start["vgs_in"] - start["vth_in"]
            if low - DC_MARGIN <= overdrive <= high + DC_MARGIN:
                return sizes
            target = min(max(overdrive, low), high)
            width = kit.on_grid(sizes.tail_w * (target / overdrive) ** 2)
            width = self._within("tail_w", width, f"an input pair overdrive of {target:.3f} V")
            if width == sizes.tail_w:
                return sizes
            sizes = sizes.with_values(tail_w=width)
        raise SizingError(f"input pair overdrive did not settle in {MAX_ADJUST_STEPS} width steps")

    def adjust_balance(self, sizes, folder):
        target = self.targets["pfet_overdrive_min_v"]
        condition = self.chosen
        if target <= 0:
            # A target at or below zero asks nothing of the nfets beyond what the solver chose.
            return sizes
        for _ in range(MAX_ADJUST_STEPS):
            [(meta, _)] = self.run_decks([decks.metastable(sizes, condition)], folder)
            overdrive = abs(meta["vgs_p"]) - abs(meta["vth_p"])
            if overdrive >= target:
                return sizes
            aim = target + DC_MARGIN
            node = condition.vdd - abs(meta["vth_p"]) - aim
            [(forced, _)] = self.run_decks([decks.metastable(sizes, condition, x_force=node)], folder)
            ratio = abs(forced["id_p"]) / abs(forced["id_n"])
            width = kit.on_grid(sizes.cn_w * ratio)
            width = self._within("cn_w", width, f"a pfet overdrive of {aim:.3f} V at the balance point")
            if width == sizes.cn_w:
                return sizes
            sizes = sizes.with_values(cn_w=width)
        raise SizingError(f"balance point did not settle in {MAX_ADJUST_STEPS} width steps")

    def adjust_droop(self, sizes, folder):
        target = self.targets["droop_mv"]
        for _ in range(MAX_ADJUST_STEPS):
            [(found, _)] = self.run_decks([decks.droop(sizes, self.chosen)], folder)
            droop = found["droop"] * 1e3
            if droop <= target:
                return sizes
            width = kit.on_grid(sizes.header_w * droop / (target - 1.0))
            sizes = sizes.with_values(header_w=self._within("header_w", width, f"{target:.0f} mV of droop"))
        raise SizingError(f"header droop did not settle in {MAX_ADJUST_STEPS} width steps")

    def _within(self, name, width, purpose):
        low, high = BOUNDS[name]
        if width > high:
            raise SizingError(f"target unreachable: {purpose} needs {name} = {width:.2f} um, "
                              f"above its bound of {high} um")
        return max(width, low)

    def adjust_for_dc(self, sizes, folder):
        before = sizes
        sizes = self.adjust_overdrive(sizes, folder)
        sizes = self.adjust_balance(sizes, folder)
        sizes = self.adjust_droop(sizes, folder)
        moved = [f"{name} {getattr(before, name):g} to {getattr(sizes, name):g} um"
                 for name in ("tail_w", "cn_w", "header_w") if getattr(before, name) != getattr(sizes, name)]
        if moved:
            self.log("  DC widths: " + ", ".join(moved))
        return sizes

    # corners

    def check_corners(self, sizes, folder):
        """Equations at every condition from fresh coefficients, and the flow's decks where they apply."""
        work = []
        for condition in self.conditions:
            work += [decks.integration_start(sizes, condition), decks.metastable(sizes, condition)]
        results = self.run_decks(work, folder)
        columns = {}
        for index, condition in enumerate(self.conditions):
            start, meta = results[2 * index][0], results[2 * index + 1][0]
            operating = Operating.from_decks(sizes, self.fits[condition.name], start, meta)
            columns[condition.name] = self.column(sizes, condition, folder, operating)
        predicted = {name: column.figures(sizes) for name, column in columns.items()}
        self.operating_points = {name: column.op for name, column in columns.items()}

        ss_ends = [kit.Condition(kit.CORNERS["ss"], temp) for temp in kit.TEMPERATURE_ENDS]
        work = []
        for condition in self.nominals:
            work.append(decks.resolve(sizes, condition))
            work.append(decks.trim_step(sizes, condition, predicted[condition.name]["step_mv"]))
        for condition in ss_ends:
            work.append(decks.wake(sizes, condition, columns[condition.name].vddv_own(sizes)))
            work.append(decks.droop(sizes, condition))
        work.append(decks.leakage(sizes))
        results = self.run_decks(work, folder)

        checked = {}
        for index, condition in enumerate(self.nominals):
            resolve, step = results[2 * index][0], results[2 * index + 1][0]
            if resolve["delay_x"] <= 0 or resolve["delay_y"] <= 0:
                raise SizingError(f"{condition.name}: the core did not resolve after SAE")
            if step["side_low"] * step["side_high"] >= 0:
                raise SizingError(f"{condition.name}: trim step outside the bisection bracket")
            figures = predicted[condition.name]
            core = max(resolve["delay_x"], resolve["delay_y"]) * 1e9
            checked[condition.name] = {
                "core_ns": core,
                "delay_ns": figures["sae_ns"] + core + figures["output_ns"],
                "energy_fj": resolve["energy"] * 1e15,
                "step_mv": step["trip"],
            }
        base = 2 * len(self.nominals)
        for index, condition in enumerate(ss_ends):
            wake, droop = results[base + 2 * index][0], results[base + 2 * index + 1][0]
            checked.setdefault(condition.name, {}).update(wake_ns=wake["wake"] * 1e9, droop_mv=droop["droop"] * 1e3)
        leak = results[-1][0]["leak"] * 1e9
        checked.setdefault(kit.LEAKAGE.name, {}).update(header_leakage_na=leak,
                                                        leakage_na=leak + SHIFTER_LEAKAGE_NA)
        for condition in self.conditions:
            checked.setdefault(condition.name, {})["pfet_overdrive_v"] = columns[condition.name].op.vov_p
            checked[condition.name]["overdrive_v"] = columns[condition.name].op.vov_in
        return predicted, checked

    def calibrate(self, predicted, checked):
        """Deck over equation wherever a deck ran, as coefficients of the next solve."""
        keys = {"core": "core_ns", "energy": "energy_fj", "step": "step_mv", "wake": "wake_ns",
                "droop": "droop_mv", "leakage": "header_leakage_na"}
        calibration = {}
        for condition in self.conditions:
            name = condition.name
            raw = Column.uncalibrated(predicted[name], self.calibration_for(condition))
            factors = {group: checked[name][key] / raw[key]
                       for group, key in keys.items() if key in checked.get(name, {})}
            if factors:
                calibration[name] = factors
        # The leakage equation uses the leakage corner's fit wherever it is evaluated.
        leakage = calibration[kit.LEAKAGE.name]["leakage"]
        for condition in self.conditions:
            calibration.setdefault(condition.name, {})["leakage"] = leakage
        self.calibration = calibration

    def corrected_steps(self, predicted, checked):
        """Each condition's step: its equation times the deck's correction at its own corner."""
        corrected = {}
        for condition in self.conditions:
            nominal = kit.nominal(condition.corner.name)
            raw_nominal = Column.uncalibrated(predicted[nominal.name], self.calibration_for(nominal))["step_mv"]
            raw = Column.uncalibrated(predicted[condition.name], self.calibration_for(condition))["step_mv"]
            corrected[condition.name] = checked[nominal.name]["step_mv"] / raw_nominal * raw
        return corrected

    def step_spread(self, corrected):
        """Per corner, the lowest and highest step over temperature against its own temperature."""
        spread = {}
        for nominal in self.nominals:
            family = [corrected[c.name] / corrected[nominal.name] for c in self.conditions
                      if c.corner.name == nominal.corner.name]
            spread[nominal.name] = (min(family), max(family))
        return spread

    def check_step_reach(self, corrected):
        """Stop when no step at tt can put every condition inside the window."""
        low, high = self.budgets["step_min_mv"], self.budgets["step_max_mv"]
        tt = corrected[kit.nominal("tt").name]
        ratios = {name: value / tt for name, value in corrected.items()}
        lowest = max([low / r for r in ratios.values()] + [self.budgets["step_tt_mv"] - self.budgets["step_tt_tolerance_mv"]])
        highest = min([high / r for r in ratios.values()] + [self.budgets["step_tt_mv"] + self.budgets["step_tt_tolerance_mv"]])
        if lowest > highest:
            smallest, largest = worst(corrected, "min"), worst(corrected, "max")
            spread = corrected[largest] / corrected[smallest]
            raise SizingError(
                f"trim step target unreachable: the step spreads by {spread:.2f}x over corners and "
                f"temperatures ({smallest} {corrected[smallest]:.2f} mV to {largest} "
                f"{corrected[largest]:.2f} mV with {tt:.2f} mV at tt), more than the {low} to {high} mV "
                f"window allows around {self.budgets['step_tt_mv']} mV at tt")

    def setting(self, sizes, folder, corrected):
        wanted = {self.chosen.name, "tt_25", "ss_m40", "ss_105", "ff_105"}
        columns = {}
        for condition in self.conditions:
            if condition.name in wanted:
                columns[condition.name] = self.column(sizes, condition, folder,
                                                      self.operating_points[condition.name])
        return Setting(self.chosen.name, columns, self.step_spread(corrected))

    def raise_targets(self, predicted, checked):
        """Move each internal target by the worst corner's miss. Returns the misses found.

        A target moves only where the solved equations met it, so that a miss left by an
        infeasible step of the solver is not taken for an error of the equations.
        """
        budgets, found = self.budgets, []
        where = {"delay_ns": "ss_m40", "reset_ns": "ss_m40", "wake_ns": "ss_m40", "droop_mv": "ss_m40"}

        def figure(source, key, names):
            return {name: source[name][key] for name in names if key in source.get(name, {})}

        nominal_names = [condition.name for condition in self.nominals]
        ss_names = [name for name in checked if name.startswith("ss_") and "wake_ns" in checked[name]]
        rules = [
            ("delay_ns", figure(checked, "delay_ns", nominal_names), "max", budgets["delay_ns"]),
            ("energy_fj", figure(checked, "energy_fj", ["tt_25"]), "max", budgets["energy_fj"]),
            ("offset_mv", figure(predicted, "offset_mv", ["tt_25"]), "max", budgets["offset_mv"]),
            ("offset_pair_mv", figure(predicted, "offset_pair_mv", ["tt_25"]), "max", budgets["offset_pair_mv"]),
            ("offset_cn_mv", figure(predicted, "offset_cn_mv", ["tt_25"]), "max", budgets["offset_cn_mv"]),
            ("offset_cp_mv", figure(predicted, "offset_cp_mv", ["tt_25"]), "max", budgets["offset_cp_mv"]),
            ("sae_energy_fj", figure(predicted, "sae_energy_fj", ["tt_25"]), "max", budgets["sae_energy_fj"]),
            ("reset_ns", figure(predicted, "reset_ns", nominal_names), "max", budgets["reset_ns"]),
            ("wake_ns", figure(checked, "wake_ns", ss_names), "max", budgets["wake_ns"]),
            ("droop_mv", figure(checked, "droop_mv", ss_names), "max", budgets["droop_mv"]),
            ("leakage_na", figure(checked, "leakage_na", [kit.LEAKAGE.name]), "max", budgets["leakage_na"]),
            ("pfet_overdrive_min_v", figure(checked, "pfet_overdrive_v", nominal_names), "min",
             budgets["pfet_overdrive_min_v"]),
        ]
        for key, results, kind, limit in rules:
            name, amount = miss(results, kind, limit)
            if amount <= TOLERANCE * abs(limit):
                continue
            found.append(f"{key} at {name} misses by {amount:.4g}")
            own = predicted[where.get(key, "tt_25")].get(key)
            if kind == "max" and own is not None and own > self.targets[key] * (1 + MET):
                continue
            if kind == "max":
                # The miss is taken as a ratio, because the equations' error against the decks
                # is mostly a factor.
                self.targets[key] *= limit / results[name]
            else:
                self.targets[key] += amount
            if self.targets[key] < FLOOR * limit:
                raise SizingError(f"target unreachable: {key} misses by {amount:.4g} at {name}, and the "
                                  f"internal target is down to {self.targets[key]:.4g} against {limit:.4g}")
        return found

    # the loop

    def solve_near(self, setting, sizes, iteration):
        """Solve afresh while the coefficients still move a lot, then within a narrowing trust region."""
        if iteration <= GLOBAL_ITERATIONS:
            return solve(setting, self.targets, sizes)[0]
        return solve(setting, self.targets, sizes, 1 + TRUST / (iteration - GLOBAL_ITERATIONS))[0]

    def step_misses(self, corrected):
        budgets, found = self.budgets, []
        tt = corrected[kit.nominal("tt").name]
        if abs(tt - budgets["step_tt_mv"]) > budgets["step_tt_tolerance_mv"]:
            found.append(f"step_mv at tt_25 is {tt:.3g} mV")
        for name, value in corrected.items():
            if not budgets["step_min_mv"] <= value <= budgets["step_max_mv"]:
                found.append(f"step_mv at {name} is {value:.3g} mV")
        return found

    def run(self):
        started = time.time()
        cpu_started = os.times()
        self.log(f"sizing at {self.chosen.name} ({self.chosen.vdd} V, {self.chosen.temp:g} C), "
                 f"build folder {self.build}")
        self.fit_devices()
        self.log(f"fitted devices at {len(self.conditions)} conditions and the header off-current")

        sizes, previous = self.adjust_for_dc(START, "start"), None
        predicted, checked = self.check_corners(sizes, "start")
        self.calibrate(predicted, checked)
        corrected = self.corrected_steps(predicted, checked)
        converged = False
        for iteration in range(1, self.max_iterations + 1):
            folder = f"iteration{iteration}"
            setting = self.setting(sizes, folder, corrected)
            clock = time.time()
            sizes = self.solve_near(setting, sizes, iteration)
            solved = time.time() - clock
            sizes = self.adjust_for_dc(sizes.rounded(), folder)
            predicted, checked = self.check_corners(sizes, folder)
            self.calibrate(predicted, checked)
            corrected = self.corrected_steps(predicted, checked)
            self.check_step_reach(corrected)
            misses = self.raise_targets(predicted, checked) + self.step_misses(corrected)
            moved = sizes.moved_from(previous)
            self.log(f"iteration {iteration}: gate area {sizes.gate_area(ELEMENTS):.2f} um2, "
                     f"largest move {100 * moved:.1f} %, {len(misses)} misses, solve {solved:.0f} s, "
                     f"{time.time() - started:.0f} s so far")
            self.log("  sizes: " + ", ".join(f"{name} {value:g}" for name, value in sizes.to_json().items()))
            self.log("  steps: " + ", ".join(f"{name} {value:.2f}" for name, value in corrected.items()))
            for line in misses:
                self.log(f"  {line}")
            if not misses and moved < SETTLED:
                converged = True
                break
            previous = sizes
        if not converged:
            raise SizingError(f"no convergence in {self.max_iterations} iterations")

        elapsed = time.time() - started
        cpu = os.times()
        cpu_seconds = (cpu.user + cpu.system + cpu.children_user + cpu.children_system
                       - cpu_started.user - cpu_started.system - cpu_started.children_user
                       - cpu_started.children_system)
        return {
            "sizes": sizes, "predicted": predicted, "checked": checked, "corrected_step": corrected,
            "iterations": iteration, "wall_s": elapsed, "cpu_s": cpu_seconds,
        }
