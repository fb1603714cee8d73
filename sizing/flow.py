"""The sizing loop: adjust widths for DC, measure the column in its decks, fit, solve, repeat."""

import json
import math
import os
import statistics
import time
from pathlib import Path

from . import decks, devices, kit, spice
from .budgets import BUDGETS, READ_ENERGY_FJ, READ_PERIOD_NS, SMALL_SPLIT_V, SPLIT_V, TRIM_CODES
from .equations import Column, Operating
from .geometry import BOUNDS, START
from .solve import CORNERS, DC_MARGIN, FEASIBLE, Problem, Setting, SizingError, constraints, region, solve

MAX_ITERATIONS = 12
MAX_ADJUST_STEPS = 8
OFF_CURRENT_FIT_LIMIT = 0.2
# A miss smaller than this share of its budget is within what the equations and the decks agree
# on from one iteration to the next, so it does not hold the loop open.
TOLERANCE = 0.02
SETTLED = 0.03               # the loop has settled when no size moves by more than this share
FLOOR = 0.3                  # an internal target pushed below this share of its budget is unreachable
TRUST = 0.25                 # sizes move at most by 1 + TRUST / (feasible solves so far + 1)
SHIFT_V = 0.01               # gate shift of the weight searches
SCALE = 1.4                  # width factor of the decks that give the cross-nfet weight's exponents
SPLIT_TOLERANCE_MV = 3.0
# The equations may find no sizes within the trust region that meet every target, while the
# decks still improve. The flow stops when the worst miss of the decks has not improved by
# PROGRESS over this many iterations in which the equations found nothing feasible.
INFEASIBLE_ITERATIONS = 3
PROGRESS = 0.02
CONFLICT_REACH = 1.5         # size factor within which the stop asks the equations what conflicts     # the energy deck's cell must give 50 mV at SAE within this
CELL_LEVEL_START = 0.8       # V on the data nfet's gate, first guess at tt
CELL_TRIES = 4

SOLVED = ("tt_25", "tt_m40", "tt_105", "ss_m40", "ss_25", "ss_105", "ff_m40", "ff_25", "ff_105")
READS = ("ss_m40", "ss_105", "tt_25")
DECISION = "ss_m40"
WAKES = ("ss_m40", "ss_105")
FAST_LOW = kit.Condition(kit.CORNERS["ff"], 105.0, 1.62)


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


def weights_from_trips(values, shift=SHIFT_V):
    """Input-referred weights of the pair and the cross nfet from the trip shift of a gate shift."""
    return {"weight_in": -(values["shifted_in"] - values["zero"]) / (shift * 1e3),
            "weight_cn": -(values["shifted_cn"] - values["zero"]) / (shift * 1e3)}


def read_figures(values, count, period_ns=decks.PERIOD * 1e9):
    """Worst read of a reads deck, with its parts, and the worst reset, tail and dip over all reads.

    A read whose DOUT did not move within its own period was decided wrongly or never.
    """
    reads = range(1, count)
    late = [index for index in reads if values[f"delay_r{index}"] * 1e9 > period_ns - decks.SAE_AT * 1e9]
    if late:
        raise SizingError(f"reads {late} did not move DOUT within their period")
    delays = {index: values[f"delay_r{index}"] for index in reads}
    slowest = worst(delays, "max")
    zero = worst({index: delays[index] for index in (1, 2)}, "max")
    return {
        "delay_ns": delays[slowest] * 1e9,
        "buffer_ns": values[f"buffer_r{slowest}"] * 1e9,
        "core_ns": values[f"core_r{slowest}"] * 1e9,
        "output_ns": values[f"output_r{slowest}"] * 1e9,
        "delay_zero_ns": delays[zero] * 1e9,
        "reset_ns": max(values[f"reset_r{index}"] for index in reads) * 1e9,
        "tail_ns": max(values[f"tail_r{index}"] for index in reads) * 1e9,
        "dip_mv": max(values[f"dip_r{index}"] for index in reads) * 1e3,
    }


def exponent(base, scaled, factor):
    """Power of a width ratio that moves a weight from base to scaled."""
    if base <= 0 or scaled <= 0:
        raise SizingError(f"cross-nfet weight not positive ({base:.3g}, {scaled:.3g})")
    return math.log(scaled / base) / math.log(factor)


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
        self.targets = dict(self.budgets)
        self.log = log
        self.max_iterations = max_iterations
        self.conditions = {condition.name: condition for condition in kit.all_conditions()}
        self.conditions[FAST_LOW.name] = FAST_LOW
        self.fits = None
        self.off_current = None
        self.exponents = {}
        self.cell_level = CELL_LEVEL_START
        self.trips = {}
        self.decks_run = 0

    def run_decks(self, work, folder):
        self.decks_run += len(work)
        return spice.run(work, self.build / folder, self.jobs)

    # coefficients

    def fit_devices(self):
        conditions = [self.conditions[name] for name in (*SOLVED, FAST_LOW.name)]
        self.fits = devices.fit_conditions(conditions, self.build / "fits", self.jobs)
        self.decks_run += 2 * len(conditions) + 1
        for name, fit in self.fits.items():
            for kind in "np":
                low, high = length_range(kind)
                error = getattr(fit, kind).law_error(low, high)
                if error > devices.LAW_ERROR_LIMIT:
                    raise SizingError(f"{name}: the {kind}fet law Id = K W/(L - 2 Ld) Vov^2 is off by "
                                      f"{100 * error:.1f} % between the fitted lengths from {low} to {high} um, "
                                      f"over the {100 * devices.LAW_ERROR_LIMIT:.0f} % it may be")
        self.off_current = devices.fit_leakage(self.build / "fits", self.jobs)
        if self.off_current.worst_error() > OFF_CURRENT_FIT_LIMIT:
            raise SizingError(f"off-current fit of the header is off by "
                              f"{100 * self.off_current.worst_error():.0f} % at a fitted length")

    def short_length(self):
        """SHORT_L of the trim law: mean of its fits at 25 C over the three corners."""
        return round(statistics.mean(self.fits[f"{corner}_25"].short_l for corner in CORNERS), 3)

    # decks of one iteration

    def trip_searches(self, name, sizes, with_step):
        guess = self.trips.get(name, {})
        zero = guess.get("zero", 0.4e-3)
        full = guess.get("full", 40e-3)
        searches = [("zero", 0, False, {}, zero), ("full", TRIM_CODES, False, {}, full),
                    ("shifted_in", 0, False, {"xinp": SHIFT_V}, zero - SHIFT_V),
                    ("shifted_cn", 0, False, {"xcnp": SHIFT_V}, guess.get("shifted_cn", zero - 0.7 * SHIFT_V))]
        if with_step:
            searches.append(("one", 1, False, {}, guess.get("one", full / 13)))
        return decks.trip(sizes, self.conditions[name], searches)

    def measure(self, sizes, folder):
        """Every deck of one iteration at these sizes, as figures and coefficients per condition."""
        names = list(SOLVED)
        first = []
        for name in names:
            first.append(self.trip_searches(name, sizes, name.endswith("_25")))
        for name in names:
            first.append(decks.start(sizes, self.conditions[name]))
        for name in WAKES:
            condition = self.conditions[name]
            first += [decks.wake(sizes, condition), decks.droop(sizes, condition, average_current(condition.vdd))]
        first.append(decks.leakage(sizes))
        first.append(decks.balance(sizes, self.conditions[DECISION]))
        # The weight's exponents are taken again at every iteration's sizes, from two decks at
        # widened pair and cross nfets.
        tt = self.conditions["tt_25"]
        guess = self.trips.get(tt.name, {})
        searches = [("zero", 0, False, {}, guess.get("zero", 0.4e-3)),
                    ("shifted_cn", 0, False, {"xcnp": SHIFT_V}, guess.get("shifted_cn", -6e-3))]
        exponent_decks = [decks.trip(sizes.with_values(in_w=sizes.in_w * SCALE), tt, searches,
                                     name=f"trip_{tt.name}_in_scaled"),
                          decks.trip(sizes.with_values(cn_w=sizes.cn_w * SCALE), tt, searches,
                                     name=f"trip_{tt.name}_cn_scaled")]
        results = self.run_decks(first + exponent_decks, folder)

        measured = {name: {"checked": {}, "coefficients": {}} for name in names}
        for index, name in enumerate(names):
            values = results[index][0]
            if values["fails"] > 0:
                raise SizingError(f"{name}: a trip search lost its bracket or a trial did not reach "
                                  f"the common mode where it is judged ({values['fails']:g})")
            trips = {key: value * 1e-3 for key, value in values.items() if key != "fails"}
            self.trips[name] = trips
            weights = weights_from_trips(values)
            measured[name]["coefficients"].update(weights)
            checked = measured[name]["checked"]
            checked.update(weights)
            checked["range_mv"] = values["full"] - values["zero"]
            checked["trip_zero_mv"] = values["zero"]
            if "one" in values:
                checked["step_mv"] = values["one"] - values["zero"]
        for index, name in enumerate(names):
            start = results[len(names) + index][0]
            measured[name]["operating"] = Operating.from_deck(sizes, self.fits[name], start)
            measured[name]["checked"]["overdrive_v"] = start["vgs_in"] - start["vth_in"]
        base = 2 * len(names)
        for index, name in enumerate(WAKES):
            wake, droop = results[base + 2 * index][0], results[base + 2 * index + 1][0]
            if abs(wake["vddv_at_release"]) > 0.05:
                raise SizingError(f"{name}: VDDV is not empty when PD falls in the wake deck")
            measured[name]["checked"].update(wake_ns=wake["wake_ns"], droop_mv=droop["droop_mv"])
        leak = results[base + 2 * len(WAKES)][0]
        balance = results[base + 2 * len(WAKES) + 1][0]
        measured[DECISION]["coefficients"]["balance_gm_us"] = (abs(balance["gm_n"]) + abs(balance["gm_p"])) * 1e6
        measured[DECISION]["checked"]["balance_x_v"] = balance["v_x"]
        measured[DECISION]["checked"]["balance_pfet_overdrive_v"] = abs(balance["vgs_p"]) - abs(balance["vth_p"])
        total = max(leak["leak_na_0"], leak["leak_na_1"])
        header = max(leak["header_na_0"], leak["header_na_1"])
        measured[kit.LEAKAGE.name]["checked"].update(leakage_na=total, header_leakage_na=header)
        measured[kit.LEAKAGE.name]["coefficients"]["shifter_na"] = total - header
        if exponent_decks:
            tt = measured[tt.name]["coefficients"]["weight_cn"]
            scaled = [weights_from_trips({**results[-2 + index][0], "shifted_in": 0.0})["weight_cn"]
                      for index in range(2)]
            self.exponents = {"exponent_in": exponent(tt, scaled[0], SCALE),
                              "exponent_cn": exponent(tt, scaled[1], SCALE)}
            self.log("  cross-nfet weight {:.3f}, exponents {exponent_in:.2f} (pair) and {exponent_cn:.2f} "
                     "(cross nfets)".format(tt, **self.exponents))
        for name in names:
            measured[name]["coefficients"].update(self.exponents)

        self.column_decks(sizes, folder, measured)
        return measured

    def extra_checks(self, sizes, folder):
        """Decks at the converged sizes where no budget is set: fast at low supply, and reads at ff."""
        condition = FAST_LOW
        [(trip, _), (start, _)] = self.run_decks([self.trip_searches(condition.name, sizes, True),
                                                  decks.start(sizes, condition)], folder)
        self.trips[condition.name] = {key: value * 1e-3 for key, value in trip.items() if key != "fails"}
        if trip["fails"] > 0:
            raise SizingError(f"{condition.name}: a trip search lost its bracket")
        found = {condition.name: {**weights_from_trips(trip), "step_mv": trip["one"] - trip["zero"],
                                  "range_mv": trip["full"] - trip["zero"],
                                  "overdrive_v": start["vgs_in"] - start["vth_in"]},
                 "ff_105": {}}
        work, plans = [], {}
        for name in ("ff_105", condition.name):
            trips = self.trips[name]
            plans[name] = decks.read_plan(trips["zero"], trips["full"])
            work.append(decks.reads(sizes, self.conditions[name], plans[name]))
        for (values, _), name in zip(self.run_decks(work, folder), ("ff_105", condition.name)):
            found[name].update(read_figures(values, len(plans[name])))
        return found

    def column_decks(self, sizes, folder, measured):
        reads = list(READS)
        work = []
        plans = {}
        for name in reads:
            trips = self.trips[name]
            plans[name] = decks.read_plan(trips["zero"], trips["full"])
            work.append(decks.reads(sizes, self.conditions[name], plans[name]))
        work.append(decks.small_input(sizes, self.conditions[DECISION], self.trips[DECISION]["zero"]))
        tt = self.conditions["tt_25"]
        column_results = None
        for _ in range(CELL_TRIES):
            energy = [decks.energy(sizes, tt, code, self.cell_level) for code in (0, TRIM_CODES, -TRIM_CODES)]
            results = self.run_decks(work + energy, folder)
            if column_results is None:
                column_results = results[:len(work)]
            work = []
            energy_results = results[-3:]
            split = statistics.mean(values["split_mv"] for values, _ in energy_results)
            if abs(split - SPLIT_V * 1e3) <= SPLIT_TOLERANCE_MV:
                break
            # The cell current follows the square of the data nfet's overdrive.
            threshold = self.fits["tt_25"].n.vt_at(0.15)
            self.cell_level = threshold + (self.cell_level - threshold) * (SPLIT_V * 1e3 / split) ** 0.5
        else:
            raise SizingError(f"the energy deck's cell gives {split:.1f} mV at SAE, not 50 mV, "
                              f"after {CELL_TRIES} levels")
        for index, name in enumerate(reads):
            figures = read_figures(column_results[index][0], len(plans[name]))
            measured[name]["checked"].update(figures)
            measured[name]["coefficients"]["output_ns"] = figures["output_ns"]
        small = column_results[len(reads)][0]
        measured[DECISION]["checked"]["small_ns"] = max(small["delay_above"], small["delay_below"]) * 1e9
        energies = {code: values for code, (values, _) in zip((0, TRIM_CODES, -TRIM_CODES), energy_results)}
        checked = measured["tt_25"]["checked"]
        # A code whose reads are not all correct gives no energy, as in the energy row; the far-code
        # read budget then misses too.
        wrong = [code for code, values in energies.items() if values["wrong"] > 0]
        checked["energy_wrong_codes"] = len(wrong)
        if 0 in wrong:
            raise SizingError("energy deck: reads at code 0 did not toggle DOUT")
        code = worst({code: values["energy_fj"] for code, values in energies.items() if code not in wrong}, "max")
        checked.update(energy_fj=energies[code]["energy_fj"], latch_energy_fj=energies[code]["vddv_fj"],
                       energy_code=code, cell_level_v=self.cell_level, split_mv=split)
        measured["tt_25"]["coefficients"]["energy_rest_fj"] = energies[code]["energy_fj"] - energies[code]["vddv_fj"]
        measured["tt_25"]["coefficients"]["fight_fj"] = Column(
            self.fits["tt_25"], measured["tt_25"]["operating"], self.off_current, {"weight_in": 1, "weight_cn": 1},
            self.targets).fight_energy(sizes)
        measured["tt_25"]["coefficients"]["energy_code"] = code

    # equations calibrated to the decks

    def columns(self, sizes, measured):
        """One Column per condition, with each figure that a deck measured scaled to the deck."""
        columns = {}
        for name, data in measured.items():
            column = Column(self.fits[name], data["operating"], self.off_current, data["coefficients"], self.targets)
            raw = column.raw_figures(sizes)
            checked = data["checked"]
            factors = {}
            for key, group in (("step_mv", "step"), ("range_mv", "range"), ("buffer_ns", "buffer"), ("overdrive_v", "overdrive"),
                               ("reset_ns", "reset"), ("tail_ns", "tail"), ("dip_mv", "dip"), ("wake_ns", "wake"),
                               ("droop_mv", "droop"), ("header_leakage_na", "leakage")):
                if key in checked:
                    factors[group] = checked[key] / raw[key]
            if "delay_ns" in checked:
                core = checked["delay_ns"] - checked["buffer_ns"] - checked["output_ns"]
                factors["core"] = core / raw["core_ns"]
            if "small_ns" in checked:
                zero = raw["core_zero_ns"] * factors["core"] + checked["buffer_ns"] + checked["output_ns"]
                extra = checked["small_ns"] - zero
                if extra <= 0:
                    raise SizingError(f"{name}: the small input resolves no slower than 50 mV "
                                      f"({checked['small_ns']:.3f} ns), so its time constant is not measured")
                factors["tau"] = extra / (raw["tau_ns"] * math.log(SPLIT_V / SMALL_SPLIT_V))
            if "latch_energy_fj" in checked:
                key = "latch_energy_fj" if checked["energy_code"] != 0 else "latch_energy_zero_fj"
                factors["energy"] = checked["latch_energy_fj"] / raw[key]
            column.calibration = factors
            columns[name] = column
        return columns

    def setting(self, sizes, measured):
        columns = self.columns(sizes, measured)
        solved = {name: columns[name] for name in SOLVED}
        return Setting(self.chosen.name, solved, self.targets), columns

    # adjust widths for DC

    def adjust_overdrive(self, sizes, folder):
        low = self.targets["overdrive_min_v"] + DC_MARGIN
        high = self.targets["overdrive_max_v"] - DC_MARGIN
        if low > high:
            raise SizingError(f"input pair overdrive window {low - DC_MARGIN:.3f} to "
                              f"{high + DC_MARGIN:.3f} V is empty")
        for _ in range(MAX_ADJUST_STEPS):
            [(start, _)] = self.run_decks([decks.start(sizes, self.chosen)], folder)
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

    def adjust_droop(self, sizes, folder):
        target = self.targets["droop_mv"]
        condition = self.chosen
        for _ in range(MAX_ADJUST_STEPS):
            [(found, _)] = self.run_decks([decks.droop(sizes, condition, average_current(condition.vdd))], folder)
            droop = found["droop_mv"]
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
        sizes = self.adjust_droop(sizes, folder)
        moved = [f"{name} {getattr(before, name):g} to {getattr(sizes, name):g} um"
                 for name in ("tail_w", "header_w") if getattr(before, name) != getattr(sizes, name)]
        if moved:
            self.log("  DC widths: " + ", ".join(moved))
        return sizes

    # budgets against the decks

    def misses(self, figures):
        """Budgets that the decks (through the calibrated equations at the same sizes) miss."""
        found = []
        for name, where, figure, kind, limit in constraints(self.budgets, self.chosen.name):
            value = figures[where][figure]
            amount = (value - limit) if kind == "max" else (limit - value)
            if amount > TOLERANCE * abs(limit):
                found.append((name, where, figure, kind, limit, value))
        return found

    def raise_targets(self, misses, predicted):
        """Tighten an internal target where the decks miss a budget that the solved equations met.

        The miss is taken as a ratio, because the equations' error against the decks is mostly
        a factor.
        """
        keys = {"offset_mv": "offset_mv", "range_sigmas": "range_sigma", "delay_ns": "delay_ns",
                "small_ns": "decision_ns", "energy_fj": "energy_fj", "step_mv": "step_mv",
                "reset_ns": "reset_ns", "dip_mv": "dip_mv", "wake_ns": "wake_ns", "droop_mv": "droop_mv",
                "leakage_na": "leakage_na"}
        moved = set()
        for name, where, figure, kind, limit, value in misses:
            key = keys.get(figure) or ("drift_mv" if figure.startswith("drift_") else None)
            if key is None or key in moved or predicted is None:
                continue
            own = predicted[where][figure]
            target = self.targets[key]
            met = own <= target * 1.01 if kind == "max" else own >= target * 0.99
            if not met:
                continue
            self.targets[key] = target * (limit / value if kind == "max" else value / limit) ** (1 if kind == "max" else -1)
            if kind == "max" and self.targets[key] < FLOOR * limit:
                raise SizingError(f"target unreachable: {key} misses by {value - limit:.4g} at {where}, and the "
                                  f"internal target is down to {self.targets[key]:.4g} against {limit:.4g}")
            moved.add(key)

    def conflict(self, setting, sizes, misses, met):
        """The message of a stop: the budgets the decks still miss, and which of them the equations
        cannot meet alone, or in pairs, while every budget met now stays met. The equations are
        asked only within CONFLICT_REACH of the present sizes, where their deck factors hold."""
        problem = Problem(setting, self.targets, trust_region=region(sizes, CONFLICT_REACH), short_l=sizes.short_l)
        names = [miss[0] for miss in misses]
        lines = []
        for name, where, figure, kind, limit, value in misses:
            best = problem.best_together(sizes, {name}, met)
            verdict = "can be met alone" if best >= FEASIBLE else f"cannot be met alone (at best {100 * best:+.1f} %)"
            lines.append(f"{name}: {figure} at {where} {value:.4g} against {limit:g}, {verdict}")
        pairs = []
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                best = problem.best_together(sizes, {first, second}, met)
                if best < FEASIBLE:
                    pairs.append(f"{first} with {second} ({100 * best:+.1f} %)")
        return ("budgets conflict: the decks still miss " + "; ".join(lines)
                + ". Pairs that the equations cannot meet together: " + (", ".join(pairs) or "none")
                + ". Held while asking: " + ", ".join(sorted(met)) + ".")

    def record_stop(self, sizes, measured, checked, predicted, message, started):
        """Write what the flow had when it stopped to stop.json in its build folder, with the decks
        at fast and low supply and at ff, hot, run once more at those sizes. Nothing in sizing/ changes."""
        extra = self.extra_checks(sizes, "stop")
        data = {
            "message": message,
            "sizes": sizes.to_json(),
            "blocks": sizes.blocks(),
            "decks": {name: values["checked"] for name, values in measured.items()},
            "extra": extra,
            "budgets": checked["column"],
            "predicted": predicted,
            "targets": self.targets,
            "wall_s": time.time() - started,
        }
        (self.build / "stop.json").write_text(json.dumps(data, indent=1, default=float) + "\n")

    # the loop

    def solve_near(self, setting, sizes, feasible, hard):
        """Solve within a trust region that narrows with each feasible solve."""
        return solve(setting, self.targets, sizes, 1 + TRUST / (feasible + 1), hard)

    def run(self):
        started = time.time()
        cpu_started = os.times()
        self.log(f"sizing with DC targets at {self.chosen.name} ({self.chosen.vdd} V, {self.chosen.temp:g} C), "
                 f"build folder {self.build}")
        self.fit_devices()
        short_l = self.short_length()
        self.log(f"fitted devices at {len(self.fits)} conditions and the header off-current; "
                 f"trim SHORT_L {short_l} um")

        sizes = self.adjust_for_dc(START.with_values(short_l=short_l), "start")
        predicted, previous, converged = None, None, False
        feasible, history = 0, []
        for iteration in range(1, self.max_iterations + 1):
            folder = f"iteration{iteration}"
            measured = self.measure(sizes, folder)
            setting, columns = self.setting(sizes, measured)
            checked = setting.figures(sizes)
            misses = self.misses(checked)
            moved = sizes.moved_from(previous)
            self.log(f"iteration {iteration}: gate area {sizes.gate_area():.2f} um2, largest move "
                     f"{100 * moved:.1f} %, {len(misses)} misses, {time.time() - started:.0f} s so far")
            self.log("  sizes: " + ", ".join(f"{name} {value:g}" for name, value in sizes.to_json().items()))
            for name, where, figure, kind, limit, value in misses:
                self.log(f"  {name}: {figure} at {where} is {value:.4g} against {limit:g}")
            if predicted is not None:
                errors = prediction_errors(predicted, checked, constraints(self.budgets, self.chosen.name))
                listed = sorted(errors.items(), key=lambda item: -abs(item[1][0] / item[1][1] - 1))[:4]
                self.log("  equations (before) against decks: " + ", ".join(
                    f"{name} {model:.4g}/{deck:.4g}" for name, (model, deck) in listed))
            if not misses and moved < SETTLED:
                converged = True
                break
            if iteration == self.max_iterations:
                break
            self.raise_targets(misses, predicted)
            clock = time.time()
            met = {name for name, *_ in constraints(self.budgets, self.chosen.name)} - {miss[0] for miss in misses}
            solved, _, found = self.solve_near(setting, sizes, feasible, met)
            worst_margin = min(found.values())
            self.log(f"  solve {time.time() - clock:.0f} s, worst margin of the equations {100 * worst_margin:+.1f} %")
            history.append((worst_margin >= FEASIBLE, worst_miss(misses)))
            if worst_margin >= FEASIBLE:
                feasible += 1
            if stalled(history):
                message = self.conflict(setting, sizes, misses, met)
                self.record_stop(sizes, measured, checked, predicted, message, started)
                raise SizingError(message)
            previous = sizes
            sizes = self.adjust_for_dc(solved, folder)
            predicted = setting.figures(sizes)
        if not converged:
            listed = "; ".join(f"{name} ({figure} at {where} {value:.4g} against {limit:g})"
                               for name, where, figure, kind, limit, value in misses)
            raise SizingError(f"no convergence in {self.max_iterations} iterations; the decks still miss: "
                              f"{listed or 'nothing, but the sizes still move'}")

        extra = self.extra_checks(sizes, "final")
        elapsed = time.time() - started
        cpu = os.times()
        cpu_seconds = (cpu.user + cpu.system + cpu.children_user + cpu.children_system
                       - cpu_started.user - cpu_started.system - cpu_started.children_user
                       - cpu_started.children_system)
        return {
            "sizes": sizes, "predicted": predicted, "checked": checked,
            "deck": {name: data["checked"] for name, data in measured.items()},
            "extra": extra,
            "coefficients": {name: data["coefficients"] for name, data in measured.items()},
            "calibration": {name: column.calibration for name, column in columns.items()},
            "iterations": iteration, "wall_s": elapsed, "cpu_s": cpu_seconds,
        }


def prediction_errors(predicted, checked, listed):
    """(model, deck) of every budgeted figure, the model being the last solve's prediction."""
    return {name: (predicted[where][figure], checked[where][figure]) for name, where, figure, _, _ in listed}


def worst_miss(misses):
    """Largest miss of the decks, as a share of its budget; 0 when every budget is met."""
    return max([abs(value / limit - 1) for _, _, _, _, limit, value in misses], default=0.0)


def stalled(history):
    """True when the last INFEASIBLE_ITERATIONS solves found nothing feasible and the decks' worst
    miss did not shrink by PROGRESS over them."""
    if len(history) <= INFEASIBLE_ITERATIONS:
        return False
    recent = history[-INFEASIBLE_ITERATIONS:]
    if any(feasible for feasible, _ in recent):
        return False
    before = history[-INFEASIBLE_ITERATIONS - 1][1]
    return min(miss for _, miss in recent) > before - PROGRESS


def average_current(vdd):
    """uA of one column reading every period at the specification's energy."""
    return READ_ENERGY_FJ / (vdd * READ_PERIOD_NS)


def length_range(kind):
    """Shortest and longest length the flow may give an nfet or a pfet."""
    names = {"n": ("in_l", "tail_l", "cn_l", "unit_l"), "p": ("cp_l", "header_l")}[kind]
    return min(BOUNDS[name][0] for name in names), max(BOUNDS[name][1] for name in names)
