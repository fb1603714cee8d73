"""Coefficients of the first-order device equations, fitted to ngspice operating points."""

import bisect
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from . import kit, spice

# Fitted lengths, and lengths between them where the fitted law is checked
LENGTHS = (0.15, 0.18, 0.19, 0.22, 0.25, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
CHECK_LENGTHS = (0.165, 0.2, 0.235, 0.27, 0.35, 0.45, 0.62, 0.87, 1.2, 1.75, 2.5, 3.5)
OVERDRIVES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0)
WIDTH = 2.0
K_REFERENCE_OVERDRIVE = 0.2
LAW_ERROR_LIMIT = 0.10
CAP_LENGTHS = (0.15, 0.3, 1.0)
JUNCTIONS = ((2.0, 0.58, 4.58), (2.0, 2.0, 6.0), (4.0, 1.16, 8.58))
ELEMENT_WIDTH = 0.42
ELEMENT_LENGTHS = (0.15, 0.3, 0.5)
ELEMENT_SWING = 0.9      # V that TP falls below VDDV while a trim weight holds its channel
MIM_SIDES = (10.0, 30.0)


@dataclass(frozen=True)
class Technology:
    """What the current-law deck needs to know of a model: its text, device lines and threshold.

    The kit's devices are subcircuits that report BSIM's vth; a level-1 card reports von.
    """
    name: str
    header: object            # condition -> model text
    device: object            # (name, drain, gate, source, bulk, kind, width, length) -> line
    op: object                # (name, kind, param) -> vector expression
    threshold: str


SKY130 = Technology("sky130", kit.model_header, kit.fet, kit.op_param, "vth")


def card_technology(card_text, nmos, pmos, name="card"):
    """A technology of plain MOSFET cards, such as a level-1 model, for testing the fit."""
    def header(condition):
        return f"{card_text}\n.temp {condition.temp:g}"

    def device(inst, drain, gate, source, bulk, kind, width, length):
        model = nmos if kind == "n" else pmos
        return (f"m{inst} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u "
                f"{kit.junction(width, unit='p')}")

    def op(inst, kind, param):
        return f"@m{inst}[{param}]"

    return Technology(name, header, device, op, "von")


@dataclass
class DeviceFit:
    kind: str
    vdd: float
    lengths: list
    vt: list                  # V, |Vt| at |Vds| = VDD/2, Vsb = 0
    k: float                  # uA/V^2, one factor for all lengths at the reference overdrive
    ld: float                 # um
    k_table: list             # uA/V^2, [length][overdrive]
    gamma: list = field(default_factory=list)   # dVt/dVsb, nfet only
    cox: float = 0.0          # fF/um^2
    cov: float = 0.0          # fF/um, one side
    cgate_edge: float = 0.0   # fF/um, both overlaps and fringe of a gate in inversion
    cj: float = 0.0           # fF/um^2 of ad at VDD/2 reverse bias
    cjsw: float = 0.0         # fF/um of pd
    cjg: float = 0.0          # fF/um of gate edge
    single_k_error: float = 0.0   # worst error of one K for every length, reported
    law_errors: dict = field(default_factory=dict)   # check length -> error of the tabled law

    def _position(self, length):
        """Index and weight of a length between the fitted ones, linear in log L."""
        logs = self.__dict__.get("_logs")
        if logs is None:
            logs = self.__dict__["_logs"] = [math.log(value) for value in self.lengths]
        x = min(max(math.log(max(length, 1e-3)), logs[0]), logs[-1])
        index = min(max(bisect.bisect_right(logs, x) - 1, 0), len(logs) - 2)
        return index, (x - logs[index]) / (logs[index + 1] - logs[index])

    def _interp(self, values, length):
        index, weight = self._position(length)
        return values[index] * (1 - weight) + values[index + 1] * weight

    def vt_at(self, length):
        return self._interp(self.vt, length)

    def gamma_at(self, length):
        return self._interp(self.gamma, length) if self.gamma else 0.0

    def leff(self, length):
        return length - 2 * self.ld

    def k_at(self, length, overdrive):
        index, weight = self._position(length)
        x = min(max(overdrive, OVERDRIVES[0]), OVERDRIVES[-1])
        column = min(max(bisect.bisect_right(OVERDRIVES, x) - 1, 0), len(OVERDRIVES) - 2)
        share = (x - OVERDRIVES[column]) / (OVERDRIVES[column + 1] - OVERDRIVES[column])
        value = 0.0
        for row, row_weight in ((index, 1 - weight), (index + 1, weight)):
            line = self.k_table[row]
            value += row_weight * (line[column] * (1 - share) + line[column + 1] * share)
        return value

    def current(self, width, length, overdrive, k=None):
        """Saturation current in uA: Id = K W/(L - 2 Ld) (Vgs - Vt)^2."""
        factor = self.k_at(length, overdrive) if k is None else k
        return factor * width / self.leff(length) * overdrive ** 2

    def strength(self, width, length):
        return width / self.leff(length)

    def gate(self, width, length):
        """Gate capacitance in strong inversion, fF."""
        return self.cox * width * length + self.cgate_edge * width

    def gate_saturated(self, width, length):
        return 2 / 3 * self.cox * width * length + self.cov * width

    def diffusion(self, width):
        """One source or drain junction, fF, with the flow's ad and pd."""
        area = kit.DIFFUSION * width
        perimeter = 2 * (width + kit.DIFFUSION)
        return self.cj * area + self.cjsw * perimeter + self.cjg * width

    def law_error(self, low, high):
        """Worst error of the tabled law at the check lengths from low to high um."""
        inside = [abs(error) for length, error in self.law_errors.items() if low - 1e-9 <= length <= high + 1e-9]
        return max(inside) if inside else 0.0

    def to_json(self):
        return {key: value for key, value in self.__dict__.items() if not key.startswith("_")}


@dataclass
class ConditionFit:
    condition_name: str
    vdd: float
    temp: float
    n: DeviceFit
    p: DeviceFit
    unit_charge: float        # fC per um of (L - SHORT_L), trim weight on less off, W = 0.42
    short_l: float            # um
    weight_off: float         # fC per um of L, a weight in its off state over the same swing
    weight_off_edge: float    # fC, the same at zero length
    mim_area: float           # fF/um^2
    mim_edge: float           # um added to each side

    def weight_step(self, length, short_l=None):
        """Capacitance that one weight adds to its node when switched on, fF."""
        reference = self.short_l if short_l is None else short_l
        return self.unit_charge * (length - reference) / ELEMENT_SWING

    def weight_off_cap(self, length):
        return (self.weight_off * length + self.weight_off_edge) / ELEMENT_SWING

    def mim(self, side):
        return self.mim_area * (side + self.mim_edge) ** 2

    def to_json(self):
        data = dict(self.__dict__)
        data["n"] = self.n.to_json()
        data["p"] = self.p.to_json()
        return data


# drain current against length

def _sweep_lines(tech, kind, vdd, lengths, prefix):
    lines, saves = [], []
    for index, length in enumerate(lengths):
        name = f"{prefix}{kind}{index}"
        drain = f"d{prefix}{kind}{index}"
        lines.append(f"vd{prefix}{kind}{index} {drain} 0 {vdd / 2:.6g}")
        if kind == "n":
            lines.append(tech.device(name, drain, "gn", "0", "0", "n", WIDTH, length))
        else:
            lines.append(tech.device(name, drain, "gp", "sp", "sp", "p", WIDTH, length))
        saves += [f"i(vd{prefix}{kind}{index})", tech.op(name, kind, tech.threshold)]
    return lines, saves


def current_deck(condition, tech=SKY130, lengths=LENGTHS, checks=CHECK_LENGTHS):
    """Vgs sweeps of nfet and pfet at |Vds| = VDD/2 over the fitted and the check lengths."""
    vdd = condition.vdd
    body = [tech.header(condition), f"vgn gn 0 {vdd:.6g}", "vgp gp 0 0", f"vsp sp 0 {vdd:.6g}"]
    control, tables = [], {}
    for kind, source in (("n", "vgn"), ("p", "vgp")):
        saves = []
        for prefix, group in (("x", lengths), ("xk", checks)):
            lines, found = _sweep_lines(tech, kind, vdd, group, prefix)
            body += lines
            saves += found
        table = f"{condition.name}_sweep_{kind}.dat"
        control += ["save " + " ".join(saves), f"dc {source} 0 {vdd:.6g} 0.005", f"wrdata {table} " + " ".join(saves)]
        tables[table] = len(saves)
    return spice.Deck(f"current_{condition.name}", "\n".join(body), control, [], tables)


def _k_and_vt(kind, vdd, scale, rows, count, offset=0):
    """Per length: |Vt| at mid sweep and the current at each overdrive, in uA."""
    gate = np.array(scale)
    vgs = gate if kind == "n" else vdd - gate
    order = np.argsort(vgs)
    vt_list, currents = [], []
    for index in range(offset, offset + count):
        current = np.abs(np.array([row[2 * index] for row in rows]))[order] * 1e6
        vth = np.abs(np.array([row[2 * index + 1] for row in rows]))[order]
        vt = float(np.interp(vdd / 2, vgs[order], vth))
        vt_list.append(vt)
        currents.append([float(np.interp(vt + overdrive, vgs[order], current)) for overdrive in OVERDRIVES])
    return vt_list, currents


def square_law(width, lengths, overdrives, currents):
    """K (uA/V^2), Ld (um) and the worst relative error of Id = K W/(L - 2 Ld) Vov^2.

    W Vov^2 / Id = (L - 2 Ld) / K is a straight line in L, so one fit over the lengths gives both.
    """
    lengths = np.asarray(lengths, dtype=float)
    y = width * np.asarray(overdrives, dtype=float) ** 2 / np.asarray(currents, dtype=float)
    slope, intercept = np.polyfit(lengths, y, 1)
    k = 1 / slope
    ld = -intercept * k / 2
    error = float(np.max(np.abs(slope * lengths + intercept - y) / y))
    return float(k), float(ld), error


def fit_currents(condition, tables, lengths=LENGTHS, checks=CHECK_LENGTHS):
    """K, Ld and Vt of both devices; K is kept for each length, because the kit's models are binned
    in length and one factor misses by up to half. The law is then checked at the check lengths."""
    vdd = condition.vdd
    reference = OVERDRIVES.index(K_REFERENCE_OVERDRIVE)
    fits = {}
    for kind in "np":
        scale, rows = tables[f"{condition.name}_sweep_{kind}.dat"]
        vt_list, currents = _k_and_vt(kind, vdd, scale, rows, len(lengths))
        _, check_currents = _k_and_vt(kind, vdd, scale, rows, len(checks), len(lengths))
        k, ld, error = square_law(WIDTH, lengths, [K_REFERENCE_OVERDRIVE] * len(lengths),
                                  [currents[i][reference] for i in range(len(lengths))])
        k_table = [[currents[i][j] * (length - 2 * ld) / (WIDTH * OVERDRIVES[j] ** 2)
                    for j in range(len(OVERDRIVES))] for i, length in enumerate(lengths)]
        fit = DeviceFit(kind, vdd, list(lengths), vt_list, k, ld, k_table, single_k_error=error)
        for length, row in zip(checks, check_currents):
            predicted = fit.current(WIDTH, length, K_REFERENCE_OVERDRIVE)
            fit.law_errors[length] = predicted / row[reference] - 1
        fits[kind] = fit
    return fits


def threshold(vgs, currents):
    """Vt where the straight line through sqrt(Id) against Vgs meets zero."""
    slope, intercept = np.polyfit(np.asarray(vgs, dtype=float), np.sqrt(np.asarray(currents, dtype=float)), 1)
    return float(-intercept / slope)


# capacitances, body effect, trim weights and the MIM

def capacitance_deck(condition):
    vdd = condition.vdd
    body = [kit.model_header(condition),
            f"vgn gn 0 {vdd:.6g}", "vgp gp 0 0", f"vsp sp 0 {vdd:.6g}",
            f"vmid mid 0 {vdd / 2:.6g}", f"vbneg bneg 0 {-vdd / 2:.6g}", f"vao ao 0 {vdd:.6g}",
            f"vdn dn 0 {vdd / 2:.6g}", f"vge ge 0 {vdd:.6g}"]
    items = []

    # body effect of the nfet at Vsb = VDD/2, against its own Vt at Vsb = 0
    for index, length in enumerate(LENGTHS):
        body.append(kit.fet(f"xv{index}", "dn", "gn", "0", "0", "n", WIDTH, length))
        body.append(kit.fet(f"xb{index}", "mid", "gn", "0", "bneg", "n", WIDTH, length))
        items += [(f"vt_n{index}", kit.op_param(f"xv{index}", "n", "vth")),
                  (f"vtb_n{index}", kit.op_param(f"xb{index}", "n", "vth"))]

    # gate capacitance in inversion, both ends of the channel tied
    for index, length in enumerate(CAP_LENGTHS):
        body.append(kit.fet(f"xcn{index}", "0", "gn", "0", "0", "n", WIDTH, length))
        body.append(kit.fet(f"xcp{index}", "sp", "gp", "sp", "sp", "p", WIDTH, length))
        for kind in "np":
            items += [(f"cgg_{kind}{index}", kit.op_param(f"xc{kind}{index}", kind, "cgg")),
                      (f"cgso_{kind}{index}", kit.op_param(f"xc{kind}{index}", kind, "cgso"))]

    # junctions at VDD/2 reverse bias, devices off
    for index, (width, area, perimeter) in enumerate(JUNCTIONS):
        for kind, gate, source in (("n", "0", "0"), ("p", "sp", "sp")):
            model = kit.NFET if kind == "n" else kit.PFET
            body.append(f"xj{kind}{index} mid {gate} {source} {source} {model} w={width} l=0.5 "
                        f"ad={area} as={area} pd={perimeter} ps={perimeter}")
            items.append((f"cj_{kind}{index}", kit.op_param(f"xj{kind}{index}", kind, "capbd")))

    # trim weights with source and drain low (on) or at VDD_AO (off), gate charge at two levels
    for index, length in enumerate(ELEMENT_LENGTHS):
        for state, node in (("on", "0"), ("off", "ao")):
            name = f"xw{state}{index}"
            body.append(kit.fet(name, node, "ge", node, "0", "n", ELEMENT_WIDTH, length))
            items.append((f"q{state}{index}", kit.op_param(name, "n", "qg")))

    # MIM, measured by an ac current
    for index, side in enumerate(MIM_SIDES):
        body.append(f"vm{index} m{index} 0 dc 0 ac 1")
        body.append(f"xm{index} m{index} 0 {kit.MIM} w={side} l={side}")

    control = ["op"]
    keys = []
    for key, expression in items:
        control += spice.echo(key, expression)
        keys.append(key)
    control += [f"alter vge dc = {vdd - ELEMENT_SWING:.6g}", "op"]
    for index in range(len(ELEMENT_LENGTHS)):
        for state in ("on", "off"):
            control += spice.echo(f"q{state}_low{index}", kit.op_param(f"xw{state}{index}", "n", "qg"))
            keys.append(f"q{state}_low{index}")
    control.append("ac lin 1 1e6 1e6")
    for index in range(len(MIM_SIDES)):
        control += spice.echo(f"mim{index}", f"mag(i(vm{index}))/(2*pi*1e6)")
        keys.append(f"mim{index}")
    return spice.Deck(f"caps_{condition.name}", "\n".join(body), control, keys)


def short_length(lengths, charges):
    """Charge per um and the length where the charge of a weight (on less off) reaches zero."""
    slope, intercept = np.polyfit(np.asarray(lengths, dtype=float), np.asarray(charges, dtype=float), 1)
    if slope <= 0:
        raise ValueError("trim weight charge does not grow with length")
    return float(slope), float(-intercept / slope)


def fit_condition(condition, currents, values):
    vdd = condition.vdd
    fits = currents
    n = fits["n"]
    n.gamma = [(values[f"vtb_n{i}"] - values[f"vt_n{i}"]) / (vdd / 2) for i in range(len(LENGTHS))]

    for kind in "np":
        fit = fits[kind]
        gate = [values[f"cgg_{kind}{i}"] * 1e15 for i in range(len(CAP_LENGTHS))]
        slope, intercept = np.polyfit(CAP_LENGTHS, gate, 1)
        fit.cox = float(slope / WIDTH)
        fit.cgate_edge = float(intercept / WIDTH)
        fit.cov = values[f"cgso_{kind}0"] * 1e15 / WIDTH
        matrix = np.array([[area, perimeter, width] for width, area, perimeter in JUNCTIONS])
        caps = np.array([values[f"cj_{kind}{i}"] * 1e15 for i in range(len(JUNCTIONS))])
        fit.cj, fit.cjsw, fit.cjg = (float(v) for v in np.linalg.solve(matrix, caps))

    def swing(state, index):
        return (values[f"q{state}{index}"] - values[f"q{state}_low{index}"]) * 1e15

    steps = [swing("on", i) - swing("off", i) for i in range(len(ELEMENT_LENGTHS))]
    unit_charge, short_l = short_length(ELEMENT_LENGTHS, steps)
    off_slope, off_intercept = np.polyfit(ELEMENT_LENGTHS, [swing("off", i) for i in range(len(ELEMENT_LENGTHS))], 1)

    sides = np.array(MIM_SIDES)
    caps = np.array([values[f"mim{i}"] * 1e15 for i in range(len(MIM_SIDES))])
    slope, intercept = np.polyfit(sides, np.sqrt(caps), 1)
    return ConditionFit(condition.name, vdd, condition.temp, fits["n"], fits["p"], unit_charge, short_l,
                        float(off_slope), float(off_intercept), float(slope ** 2), float(intercept / slope))


def fit_conditions(conditions, folder, jobs=2):
    decks = []
    for condition in conditions:
        decks += [current_deck(condition), capacitance_deck(condition)]
    results = spice.run(decks, folder, jobs)
    found = {}
    for index, condition in enumerate(conditions):
        (_, tables), (values, _) = results[2 * index], results[2 * index + 1]
        found[condition.name] = fit_condition(condition, fit_currents(condition, tables), values)
    return found


# off-current of the header at the leakage corner

LEAK_LENGTHS = (0.15, 0.16, 0.17, 0.18, 0.19, 0.2, 0.21, 0.22, 0.25, 0.3, 0.4, 0.6, 1.0)
# Narrow pfets leak several times more per um, so the fit is taken on a header-like width.
LEAK_WIDTH = 10.0


@dataclass
class OffCurrent:
    """Off-current per um of a header pfet with the full supply across it, against L.

    I/W = A1 exp(-(L - Lmin)/l1) + A2 exp(-(L - Lmin)/l2) + floor. The fast term is the
    short-channel bin, the slow one the longer channels, and the floor is the drain junction.
    """
    lengths: list
    measured: list            # nA/um
    fast: float
    fast_decay: float
    slow: float
    slow_decay: float
    floor: float

    def per_um(self, length):
        x = max(length, kit.MIN_L) - kit.MIN_L
        return self.fast * math.exp(-x / self.fast_decay) + self.slow * math.exp(-x / self.slow_decay) + self.floor

    def current(self, width, length):
        """nA for one header."""
        return width * self.per_um(length)

    def worst_error(self):
        return max(abs(self.per_um(l) / m - 1) for l, m in zip(self.lengths, self.measured))

    def to_json(self):
        return dict(self.__dict__)


def leakage_deck(condition=kit.LEAKAGE, lengths=LEAK_LENGTHS, width=LEAK_WIDTH, name="leak_fit"):
    vdd = condition.vdd
    body = [kit.model_header(condition), f"vdd vdd 0 {vdd:.6g}"]
    control, keys = ["op"], []
    for index, length in enumerate(lengths):
        body.append(f"vs{index} vdd s{index} 0")
        body.append(kit.fet(f"xs{index}", "0", "s" + str(index), "s" + str(index), "s" + str(index),
                            "p", width, length))
        control += spice.echo(f"single{index}", f"abs(i(vs{index}))")
        keys.append(f"single{index}")
    return spice.Deck(name, "\n".join(body), control, keys)


def fit_off_current(lengths, measured):
    lengths = np.array(lengths, dtype=float)
    measured = np.array(measured, dtype=float)
    if len(lengths) < 3 or np.any(measured <= 0):
        raise ValueError("off-current fit needs at least three positive samples")
    offset = lengths - kit.MIN_L

    def model(params):
        log_fast, fast_decay, log_slow, slow_decay, log_floor = params
        return (np.exp(log_fast - offset / fast_decay) + np.exp(log_slow - offset / slow_decay)
                + np.exp(log_floor))

    def residual(params):
        return np.log(model(params)) - np.log(measured)

    start = [math.log(measured[0]), 0.01, math.log(measured[0] / 10), 0.03, math.log(measured[-1])]
    fit = least_squares(residual, start, bounds=([-60, 1e-4, -60, 1e-4, -60], [60, 1.0, 60, 1.0, 60]))
    log_fast, fast_decay, log_slow, slow_decay, log_floor = (float(v) for v in fit.x)
    if fast_decay > slow_decay:
        log_fast, fast_decay, log_slow, slow_decay = log_slow, slow_decay, log_fast, fast_decay
    return OffCurrent(lengths.tolist(), measured.tolist(), math.exp(log_fast), fast_decay,
                      math.exp(log_slow), slow_decay, math.exp(log_floor))


def fit_leakage(folder, jobs=2):
    deck = leakage_deck()
    [(values, _)] = spice.run([deck], folder, jobs)
    measured = [values[f"single{i}"] * 1e9 / LEAK_WIDTH for i in range(len(LEAK_LENGTHS))]
    return fit_off_current(LEAK_LENGTHS, measured)
