"""Coefficients of the first-order device equations, fitted to ngspice operating points."""

import bisect
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from . import kit, spice

LENGTHS = (0.15, 0.18, 0.22, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
OVERDRIVES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0)
WIDTH = 2.0
K_REFERENCE_OVERDRIVE = 0.2
LD_FIT_MAX_LENGTH = 2.0
CAP_LENGTHS = (0.15, 0.3, 1.0)
JUNCTIONS = ((2.0, 0.58, 4.58), (2.0, 2.0, 6.0), (4.0, 1.16, 8.58))
ELEMENT_WIDTH = 0.42
ELEMENT_LENGTHS = (0.15, 0.3)
ELEMENT_GATE_DROP = (0.0, 0.6)
MIM_SIDES = (10.0, 30.0)


@dataclass
class DeviceFit:
    kind: str
    vdd: float
    lengths: list
    vt: list                  # V, |Vt| at |Vds| = VDD/2, Vsb = 0
    k: float                  # uA/V^2, at the reference overdrive
    ld: float                 # um
    k_table: list             # uA/V^2, [length][overdrive]
    gamma: list = field(default_factory=list)   # dVt/dVsb, nfet only
    cox: float = 0.0          # fF/um^2
    cov: float = 0.0          # fF/um, one side
    cgate_edge: float = 0.0   # fF/um, both overlaps and fringe of a gate in inversion
    cj: float = 0.0           # fF/um^2 of ad at VDD/2 reverse bias
    cjsw: float = 0.0         # fF/um of pd
    cjg: float = 0.0          # fF/um of gate edge
    ld_fit_error: float = 0.0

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

    def to_json(self):
        return {key: value for key, value in self.__dict__.items() if not key.startswith("_")}


@dataclass
class ConditionFit:
    condition_name: str
    vdd: float
    temp: float
    n: DeviceFit
    p: DeviceFit
    element_area: float       # fF/um^2, trim element on minus off, per drawn W L
    element_edge: float       # fF/um, the same per W
    element_off_area: float   # fF/um^2, element off
    element_off_edge: float   # fF/um
    mim_area: float           # fF/um^2
    mim_edge: float           # um added to each side

    def element_step(self, width, length):
        """Capacitance that one element adds to its node when switched on, fF."""
        return width * (self.element_area * length + self.element_edge)

    def element_off(self, width, length):
        return width * (self.element_off_area * length + self.element_off_edge)

    def mim(self, side):
        return self.mim_area * (side + self.mim_edge) ** 2

    def to_json(self):
        data = dict(self.__dict__)
        data["n"] = self.n.to_json()
        data["p"] = self.p.to_json()
        return data


def _sweep_lines(kind, vdd):
    lines, saves = [], []
    for index, length in enumerate(LENGTHS):
        name = f"x{kind}{index}"
        if kind == "n":
            lines.append(f"vd{kind}{index} d{kind}{index} 0 {vdd / 2:.6g}")
            lines.append(kit.fet(name, f"d{kind}{index}", "gn", "0", "0", "n", WIDTH, length))
        else:
            lines.append(f"vd{kind}{index} d{kind}{index} 0 {vdd / 2:.6g}")
            lines.append(kit.fet(name, f"d{kind}{index}", "gp", "sp", "sp", "p", WIDTH, length))
        saves += [f"i(vd{kind}{index})", kit.op_param(name, kind, "vth")]
    return lines, saves


def fit_deck(condition):
    vdd = condition.vdd
    body = [kit.model_header(condition),
            f"vgn gn 0 {vdd:.6g}", f"vgp gp 0 0", f"vsp sp 0 {vdd:.6g}",
            f"vmid mid 0 {vdd / 2:.6g}", f"vbneg bneg 0 {-vdd / 2:.6g}", f"vao ao 0 {vdd:.6g}"]
    control, keys = [], []
    sweeps = {}
    for kind in "np":
        lines, saves = _sweep_lines(kind, vdd)
        body += lines
        sweeps[kind] = saves

    # body effect, nfet at Vsb = VDD/2
    for index, length in enumerate(LENGTHS):
        body.append(kit.fet(f"xb{index}", "mid", "gn", "0", "bneg", "n", WIDTH, length))

    # gate capacitance in inversion, both ends of the channel tied
    for index, length in enumerate(CAP_LENGTHS):
        body.append(kit.fet(f"xcn{index}", "0", "gn", "0", "0", "n", WIDTH, length))
        body.append(kit.fet(f"xcp{index}", "sp", "gp", "sp", "sp", "p", WIDTH, length))

    # junctions at VDD/2 reverse bias, devices off
    for index, (width, area, perimeter) in enumerate(JUNCTIONS):
        for kind, gate, source in (("n", "0", "0"), ("p", "sp", "sp")):
            model = kit.NFET if kind == "n" else kit.PFET
            body.append(f"xj{kind}{index} mid {gate} {source} {source} {model} w={width} l=0.5 "
                        f"ad={area} as={area} pd={perimeter} ps={perimeter}")

    # trim element, source and drain driven low (on) or to VDD_AO (off)
    for index, length in enumerate(ELEMENT_LENGTHS):
        for drop_index, drop in enumerate(ELEMENT_GATE_DROP):
            gate = f"ge{drop_index}"
            if index == 0:
                body.append(f"v{gate} {gate} 0 {vdd - drop:.6g}")
            body.append(kit.fet(f"xeon{index}{drop_index}", "0", gate, "0", "0", "n", ELEMENT_WIDTH, length))
            body.append(kit.fet(f"xeoff{index}{drop_index}", "ao", gate, "ao", "0", "n", ELEMENT_WIDTH, length))

    # MIM, measured by an ac current
    for index, side in enumerate(MIM_SIDES):
        body.append(f"vm{index} m{index} 0 dc 0 ac 1")
        body.append(f"xm{index} m{index} 0 {kit.MIM} w={side} l={side}")

    op_items = []
    for index in range(len(LENGTHS)):
        op_items.append((f"vt_n{index}", kit.op_param(f"xn{index}", "n", "vth")))
        op_items.append((f"vtb_n{index}", kit.op_param(f"xb{index}", "n", "vth")))
    for index in range(len(CAP_LENGTHS)):
        for kind in "np":
            op_items.append((f"cgg_{kind}{index}", kit.op_param(f"xc{kind}{index}", kind, "cgg")))
            op_items.append((f"cgso_{kind}{index}", kit.op_param(f"xc{kind}{index}", kind, "cgso")))
    for index in range(len(JUNCTIONS)):
        for kind in "np":
            op_items.append((f"cj_{kind}{index}", kit.op_param(f"xj{kind}{index}", kind, "capbd")))
    for index in range(len(ELEMENT_LENGTHS)):
        for drop_index in range(len(ELEMENT_GATE_DROP)):
            for state in ("on", "off"):
                op_items.append((f"ce{state}{index}{drop_index}",
                                 kit.op_param(f"xe{state}{index}{drop_index}", "n", "cgg")))

    control.append("op")
    for key, expression in op_items:
        control += spice.echo(key, expression)
        keys.append(key)
    control.append("ac lin 1 1e6 1e6")
    for index in range(len(MIM_SIDES)):
        control += spice.echo(f"mim{index}", f"mag(i(vm{index}))/(2*pi*1e6)")
        keys.append(f"mim{index}")
    tables = {}
    for kind, source in (("n", "vgn"), ("p", "vgp")):
        control.append("save " + " ".join(sweeps[kind]))
        control.append(f"dc {source} 0 {vdd:.6g} 0.005")
        control.append(f"wrdata {condition.name}_sweep_{kind}.dat " + " ".join(sweeps[kind]))
        tables[f"{condition.name}_sweep_{kind}.dat"] = len(sweeps[kind])
    return spice.Deck(f"fit_{condition.name}", "\n".join(body), control, keys, tables)


def _k_and_vt(kind, vdd, scale, rows):
    """Per length: |Vt| at mid sweep and the current factor at each overdrive (Ld not yet applied)."""
    gate = np.array(scale)
    vgs = gate if kind == "n" else vdd - gate
    order = np.argsort(vgs)
    vt_list, currents = [], []
    for index in range(len(LENGTHS)):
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


def threshold(vgs, currents):
    """Vt where the straight line through sqrt(Id) against Vgs meets zero."""
    slope, intercept = np.polyfit(np.asarray(vgs, dtype=float), np.sqrt(np.asarray(currents, dtype=float)), 1)
    return float(-intercept / slope)


def _fit_ld(currents):
    reference = OVERDRIVES.index(K_REFERENCE_OVERDRIVE)
    count = len([length for length in LENGTHS if length <= LD_FIT_MAX_LENGTH])
    return square_law(WIDTH, LENGTHS[:count], [K_REFERENCE_OVERDRIVE] * count,
                      [currents[i][reference] for i in range(count)])


def fit_condition(condition, values, tables):
    vdd = condition.vdd
    fits = {}
    for kind in "np":
        scale, rows = tables[f"{condition.name}_sweep_{kind}.dat"]
        vt_list, currents = _k_and_vt(kind, vdd, scale, rows)
        k, ld, error = _fit_ld(currents)
        k_table = [[currents[i][j] * (length - 2 * ld) / (WIDTH * OVERDRIVES[j] ** 2)
                    for j in range(len(OVERDRIVES))] for i, length in enumerate(LENGTHS)]
        fits[kind] = DeviceFit(kind, vdd, list(LENGTHS), vt_list, k, ld, k_table, ld_fit_error=error)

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

    def element(state, index):
        return np.mean([values[f"ce{state}{index}{d}"] for d in range(len(ELEMENT_GATE_DROP))]) * 1e15

    delta = [element("on", i) - element("off", i) for i in range(2)]
    off = [element("off", i) for i in range(2)]
    delta_slope, delta_intercept = np.polyfit(ELEMENT_LENGTHS, delta, 1)
    off_slope, off_intercept = np.polyfit(ELEMENT_LENGTHS, off, 1)

    sides = np.array(MIM_SIDES)
    caps = np.array([values[f"mim{i}"] * 1e15 for i in range(len(MIM_SIDES))])
    roots = np.sqrt(caps)
    slope, intercept = np.polyfit(sides, roots, 1)
    mim_area = float(slope ** 2)
    mim_edge = float(intercept / slope)

    return ConditionFit(condition.name, vdd, condition.temp, fits["n"], fits["p"],
                        float(delta_slope / ELEMENT_WIDTH), float(delta_intercept / ELEMENT_WIDTH),
                        float(off_slope / ELEMENT_WIDTH), float(off_intercept / ELEMENT_WIDTH),
                        mim_area, mim_edge)


def fit_conditions(conditions, folder, jobs=2):
    decks = [fit_deck(condition) for condition in conditions]
    results = spice.run(decks, folder, jobs)
    return {condition.name: fit_condition(condition, values, tables)
            for condition, (values, tables) in zip(conditions, results)}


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
    stacked: bool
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
        """nA for one header (of two devices when stacked)."""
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
        body.append(f"vt{index} vdd t{index} 0")
        body.append(kit.fet(f"xta{index}", f"m{index}", f"t{index}", f"t{index}", f"t{index}", "p", width, length))
        body.append(kit.fet(f"xtb{index}", "0", f"t{index}", f"m{index}", f"t{index}", "p", width, length))
        control += spice.echo(f"single{index}", f"abs(i(vs{index}))")
        control += spice.echo(f"stack{index}", f"abs(i(vt{index}))")
        keys += [f"single{index}", f"stack{index}"]
    return spice.Deck(name, "\n".join(body), control, keys)


def fit_off_current(lengths, measured, stacked):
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
    return OffCurrent(stacked, lengths.tolist(), measured.tolist(), math.exp(log_fast), fast_decay,
                      math.exp(log_slow), slow_decay, math.exp(log_floor))


def fit_leakage(folder, jobs=2):
    deck = leakage_deck()
    [(values, _)] = spice.run([deck], folder, jobs)
    fits = {}
    for stacked, prefix in ((False, "single"), (True, "stack")):
        measured = [values[f"{prefix}{i}"] * 1e9 / LEAK_WIDTH for i in range(len(LEAK_LENGTHS))]
        fits[stacked] = fit_off_current(LEAK_LENGTHS, measured, stacked)
    return fits
