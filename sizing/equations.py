"""First-order equations of the column: offset, trim, delay, decision, reset, energy and the power gate."""

import math
from dataclasses import dataclass

from . import kit, netlist
from .budgets import (BUDGETS, CROWBAR_SHARE, DECAP_WIDTH, LOADS, READ_ENERGY_FJ, READ_PERIOD_NS, RESET_L,
                      SMALL_SPLIT_V, SPLIT_V, TRIM_CODES)
from .devices import ELEMENT_SWING

SETTLE = 0.02
WEIGHT_BITS = 4


@dataclass
class Operating:
    """Coefficients taken from the start deck at one condition, with the sizes they were taken at."""
    sizes: object
    vov_in: float          # V, input pair at the start of integration
    vth_in: float
    k_in: float            # uA/V^2
    i_tail: float          # uA
    vth_tail: float
    k_tail: float          # uA/V^2, includes the tail's triode operation
    inversion: float       # (Id/gm) / (Vov/2) of the input pair, 1 in strong inversion
    tail_drop: float       # V, the tail node from its reset level to its integrating level
    tail_reset: float      # V, the tail node after a reset

    @classmethod
    def from_deck(cls, sizes, fit, start):
        n = fit.n
        vov_in = start["vgs_in"] - start["vth_in"]
        if vov_in <= 0.01:
            raise ValueError(f"input pair below threshold at the start of integration ({vov_in:.3f} V)")
        id_in = abs(start["id_in"]) * 1e6
        i_tail = abs(start["id_tail"]) * 1e6
        k_in = id_in / (n.strength(sizes.in_w, sizes.in_l) * vov_in ** 2)
        k_tail = i_tail / (n.strength(sizes.tail_w, sizes.tail_l) * (start["v_saei"] - start["vth_tail"]) ** 2)
        inversion = id_in / (abs(start["gm_in"]) * 1e6) / (vov_in / 2)
        tail_drop = max(start["v_tail_reset"] - start["v_tail"], 0.0)
        return cls(sizes, vov_in, start["vth_in"], k_in, i_tail, start["vth_tail"], k_tail, inversion,
                   tail_drop, start["v_tail_reset"])

    def to_json(self):
        data = dict(self.__dict__)
        data["sizes"] = self.sizes.to_json()
        return data


def remembered(method):
    """Cache a figure per sizes; the solver asks for the same intermediate values many times."""
    def wrapper(self, s, *args):
        key = (method.__name__, s, args)
        cache = self._memo
        if key not in cache:
            if len(cache) > 20000:
                cache.clear()
            cache[key] = method(self, s, *args)
        return cache[key]
    wrapper.__name__ = method.__name__
    wrapper.__doc__ = method.__doc__
    return wrapper


def settle_time(capacitance, vdd, i_sat, r_on, vt, fraction=SETTLE):
    """Charge a node from 0 V through a pfet: saturated until the node reaches |Vt|, then RC."""
    return capacitance * vt / i_sat + r_on * capacitance * math.log(max((vdd - vt) / (fraction * vdd), 1.0))


def code_bits(code):
    magnitude = abs(round(code))
    return [bit for bit in range(WEIGHT_BITS) if (magnitude >> bit) & 1]


# Laws of the latch, shared with the model of the column in model/. Capacitances are in fF,
# voltages in V, currents in uA and conductances in uA/V, so C V / I is in ns.

def turn_on_drop(vt_full, gamma):
    """TP drop before the cross nfet conducts, V1 = Vt(Vsb = VDDV - V1), with vt_full its threshold
    with the source at VDDV and a linear body effect: V1 = vt_full / (1 + gamma)."""
    return vt_full / (1 + gamma)


def integration_time(c_tail, tail_drop, i_tail, c_tp, c_x, tp_drop, x_drop):
    """Time until X has fallen by |Vtp| on the winning side.

    The shared tail node first settles from its reset level on the whole tail current, then each
    side's half of it takes TP down by tp_drop, to the cross nfet's turn-on, and X with TP by
    x_drop, which opens the cross pfet.
    """
    return c_tail * tail_drop / i_tail + (c_tp * tp_drop + (c_tp + c_x) * x_drop) / (i_tail / 2)


def imbalance(gm, split, time, c_tp, c_x, limit):
    """X - Y when integration ends: the pair's current difference over the time, on TP and X."""
    return min(gm * split * time / (c_tp + c_x), limit)


def regeneration_time(tau, start, vdd, c_tp, c_x, x_drop, i_tail):
    """Time from the imbalance to X at VDDV/2.

    X - Y grows as exp(t / tau) from the imbalance to the supply, while the winning side, which
    now takes the whole tail current, carries X and TP the rest of the way down to VDDV/2.
    """
    return tau * math.log(vdd / start) + (c_tp + c_x) * max(vdd / 2 - x_drop, 0.0) / i_tail


def trim_shift(current_per_gm, c_tp, c_tq, c_x=0.0, tp_drop=1.0, x_drop=0.0):
    """Split that balances TP's capacitance against TQ's, in the unit of current_per_gm.

    The decision is even when both sides end integration together (integration_time), so the
    side currents stand in the ratio of the charges Q = C_TP (V1 + V2) + C_X V2 that they must
    remove. With I_P + I_Q = It and I_P - I_Q = gm Vin, that gives
    Vin = 2 (Id/gm) (Q_P - Q_Q) / (Q_P + Q_Q). X carries no weight, so its charge dilutes the trim.
    """
    charge_p = c_tp * (tp_drop + x_drop) + c_x * x_drop
    charge_q = c_tq * (tp_drop + x_drop) + c_x * x_drop
    return 2 * current_per_gm * (charge_p - charge_q) / (charge_p + charge_q)


# The SAE buffer is not sized by the flow; its devices are read from sa_latch.
SAE_BUFFER = ("xsb1n", "xsb1p", "xsb2n", "xsb2p")


class Column:
    """The equations at one condition, for any sizes near those the coefficients came from.

    coefficients holds what the decks give at the reference sizes: the input-referred weights
    of the pair and of the cross nfets (and how the latter scales with their strengths), the
    output chain's delay, and the parts of the energy and leakage outside the sized devices.
    """

    def __init__(self, fit, operating, off_current, coefficients, targets=None, calibration=None):
        self.fit = fit
        self.op = operating
        self.off_current = off_current
        self.coefficients = dict(coefficients)
        self.calibration = dict(calibration or {})
        self.targets = dict(BUDGETS if targets is None else targets)
        self.vdd = fit.vdd
        self.mismatch_n = kit.mismatch_law(kit.NFET)
        self.buffer = {name: netlist.device_size("sa_latch", name) for name in SAE_BUFFER}
        self._figures = {}
        self._memo = {}

    # currents

    @remembered
    def tail_current(self, s):
        n, op, ref = self.fit.n, self.op, self.op.sizes
        vt = op.vth_tail + n.vt_at(s.tail_l) - n.vt_at(ref.tail_l)
        drive = self.vdd - vt
        k = op.k_tail * n.k_at(s.tail_l, drive) / n.k_at(ref.tail_l, self.vdd - op.vth_tail)
        return k * n.strength(s.tail_w, s.tail_l) * drive ** 2

    @remembered
    def pair_overdrive(self, s):
        n, op, ref = self.fit.n, self.op, self.op.sizes
        k = op.k_in * n.k_at(s.in_l, op.vov_in) / n.k_at(ref.in_l, op.vov_in)
        return math.sqrt(self.tail_current(s) / 2 / (k * n.strength(s.in_w, s.in_l)))

    def current_per_gm(self, s):
        """Id/gm of the input pair, Vov/2 in strong inversion, corrected by the deck's own ratio."""
        return self.pair_overdrive(s) / 2 * self.op.inversion

    # node capacitances, fF

    def weights(self, s):
        """Drawn length of each bit's devices on one side, and of the half unit on TP and TQ."""
        lengths, half_p, half_q = netlist.weight_lengths(s.unit_l, s.short_l)
        return [[lengths[0]], [lengths[1]], [lengths[2]], [lengths[2], lengths[2]]], half_p, half_q

    @remembered
    def trim_step_cap(self, s, code):
        """Capacitance that a code adds to its side while TP is high, fF."""
        bits, _, _ = self.weights(s)
        return sum(self.fit.weight_step(length, s.short_l) for bit in code_bits(code) for length in bits[bit])

    @remembered
    def c_x(self, s):
        n, p = self.fit.n, self.fit.p
        drains = n.diffusion(s.cn_w) + p.diffusion(s.cp_w) + p.diffusion(s.reset_w)
        overlaps = n.cov * s.cn_w + p.cov * s.cp_w + p.cov * s.reset_w
        gates = n.gate(s.cn_w, s.cn_l) + p.gate(s.cp_w, s.cp_l)
        detector = n.gate(*netlist.device_size("sa_latch", "xixn")) + p.gate(*netlist.device_size("sa_latch", "xixp"))
        return drains + overlaps + gates + detector + LOADS["x_wire"]

    @remembered
    def c_tp_own(self, s):
        """TP with every weight off and without the cross nfet's gate, whose far side (Y) falls with TP."""
        n, p, fit = self.fit.n, self.fit.p, self.fit
        junctions = n.diffusion(s.in_w) + n.diffusion(s.cn_w) + p.diffusion(s.reset_w)
        couplings = n.cov * s.in_w + p.cov * s.reset_w
        bits, half_p, half_q = self.weights(s)
        weights = sum(fit.weight_off_cap(length) for devices in bits for length in devices)
        weights += fit.weight_off_cap(max(half_p, half_q))
        return junctions + couplings + weights + LOADS["tp_wire"]

    @remembered
    def c_tp(self, s):
        return self.c_tp_own(s) + self.fit.n.gate_saturated(s.cn_w, s.cn_l)

    @remembered
    def c_tail(self, s):
        n = self.fit.n
        return (n.diffusion(s.tail_w) + 2 * n.diffusion(s.in_w) + 2 * n.gate_saturated(s.in_w, s.in_l)
                + LOADS["tail_wire"])

    @remembered
    def c_saei(self, s):
        n, p = self.fit.n, self.fit.p
        drivers = n.diffusion(self.buffer["xsb2n"][0]) + p.diffusion(self.buffer["xsb2p"][0])
        return n.gate(s.tail_w, s.tail_l) + 4 * p.gate(s.reset_w, RESET_L) + drivers + LOADS["saei_wire"]

    # integration and regeneration

    @remembered
    def thresholds(self, s):
        """TP drop before the cross nfet conducts (with body effect), and the X drop that opens the pfet."""
        n, p = self.fit.n, self.fit.p
        gamma = n.gamma_at(s.cn_l)
        tp_drop = turn_on_drop(n.vt_at(s.cn_l) + gamma * self.vdd, gamma)
        return tp_drop, p.vt_at(s.cp_l)

    @remembered
    def integration(self, s, code=0):
        """Time until X has fallen by |Vtp|, and the X-Y imbalance a 50 mV split has built by then.

        The shared tail node first settles from its reset level, then each side's half of the
        tail current takes TP down to the cross nfet's threshold and X with TP by |Vtp|.
        """
        tp_drop, x_drop = self.thresholds(s)
        i_tail = self.tail_current(s)
        c_tp = self.c_tp_own(s) + self.trim_step_cap(s, code)
        c_x = self.c_x(s)
        time = integration_time(self.c_tail(s), self.op.tail_drop, i_tail, c_tp, c_x, tp_drop, x_drop)
        gm = i_tail / 2 / self.current_per_gm(s)
        return time, imbalance(gm, SPLIT_V, time, c_tp, c_x, self.vdd / 2)

    @remembered
    def regeneration(self, s, code=0):
        """Time from the imbalance to X at VDDV/2, and the time constant on the way, tau = C_X / gm_n
        with the cross nfets at half the tail current each."""
        n = self.fit.n
        _, start = self.integration(s, code)
        _, x_drop = self.thresholds(s)
        current = self.tail_current(s) / 2
        strength = n.strength(s.cn_w, s.cn_l)
        overdrive = math.sqrt(current / (n.k_at(s.cn_l, 0.3) * strength))
        overdrive = math.sqrt(current / (n.k_at(s.cn_l, overdrive) * strength))
        tau = self.c_x(s) / (2 * current / overdrive)
        c_tp = self.c_tp_own(s) + self.trim_step_cap(s, code)
        return regeneration_time(tau, start, self.vdd, c_tp, self.c_x(s), x_drop, 2 * current), tau

    # SAE buffer, from the devices of sa_latch

    def _inverter_resistances(self, n_name, p_name):
        n, p, vdd = self.fit.n, self.fit.p, self.vdd
        wn, ln = self.buffer[n_name]
        wp, lp = self.buffer[p_name]
        r_n = 0.75 * vdd / n.current(wn, ln, vdd - n.vt_at(ln))
        r_p = 0.75 * vdd / p.current(wp, lp, vdd - p.vt_at(lp))
        return r_n, r_p

    @remembered
    def buffer_delay(self, s):
        """SAE to saei rising: the first inverter pulls saeb down, the second pulls saei up."""
        n, p = self.fit.n, self.fit.p
        r1n, _ = self._inverter_resistances("xsb1n", "xsb1p")
        _, r2p = self._inverter_resistances("xsb2n", "xsb2p")
        c_saeb = (n.gate(*self.buffer["xsb2n"]) + p.gate(*self.buffer["xsb2p"])
                  + n.diffusion(self.buffer["xsb1n"][0]) + p.diffusion(self.buffer["xsb1p"][0]))
        return 0.69 * (r1n * c_saeb + r2p * self.c_saei(s))

    # offset, mV

    @remembered
    def cross_weight(self, s):
        """Input-referred weight of a threshold error of one cross nfet.

        The deck gives it at the reference sizes; it grows with the input pair's strength and
        falls with the cross nfets', by the exponents fitted from decks at scaled widths.
        """
        n, ref, c = self.fit.n, self.op.sizes, self.coefficients
        ratio_in = n.strength(s.in_w, s.in_l) / n.strength(ref.in_w, ref.in_l)
        ratio_cn = n.strength(s.cn_w, s.cn_l) / n.strength(ref.cn_w, ref.cn_l)
        return c["weight_cn"] * ratio_in ** c.get("exponent_in", 0.0) * ratio_cn ** c.get("exponent_cn", 0.0)

    def offset(self, s):
        pair = self.coefficients["weight_in"] * math.sqrt(2) * self.mismatch_n.sigma_vt(s.in_w, s.in_l) * 1e3
        cross_n = self.cross_weight(s) * math.sqrt(2) * self.mismatch_n.sigma_vt(s.cn_w, s.cn_l) * 1e3
        rest = self.targets["offset_rest_mv"]
        total = math.sqrt(pair ** 2 + cross_n ** 2 + rest ** 2)
        return {"total": total, "pair": pair, "cross_n": cross_n, "rest": rest}

    # trim, mV

    def trim_offset(self, s, code):
        """Offset that a code on TP adds: the sides' currents split in the ratio of their charges."""
        own = self.c_tp_own(s)
        tp_drop, x_drop = self.thresholds(s)
        return trim_shift(self.current_per_gm(s), own + self.trim_step_cap(s, code), own,
                          self.c_x(s), tp_drop, x_drop) * 1e3

    # reset, ns

    @remembered
    def reset(self, s):
        """X, Y, TP and TQ back within 2 % of VDDV after SAE falls, and the tail near its level.

        TP drags the tail node up through the input device until the tail is a threshold below
        the input, so half the tail's charge counts on each TP. The tail then creeps up as the
        source of a follower whose current falls with the square of the distance left.
        """
        p, n, vdd = self.fit.p, self.fit.n, self.vdd
        vt = p.vt_at(RESET_L)
        i_sat = p.current(s.reset_w, RESET_L, vdd - vt)
        r_on = 1 / (2 * p.k_at(RESET_L, vdd - vt) * p.strength(s.reset_w, RESET_L) * (vdd - vt))
        x_side = settle_time(self.c_x(s), vdd, i_sat, r_on, vt)
        tail_share = self.c_tail(s) / 2 * self.op.tail_reset / vdd
        tp_load = self.c_tp_own(s) + self.trim_step_cap(s, TRIM_CODES) + tail_share
        tp_side = settle_time(tp_load, vdd, i_sat, r_on, vt)
        reached = tp_load * self.op.tail_reset / i_sat
        distance = SETTLE * vdd
        follower = 2 * self.op.k_in * n.strength(s.in_w, s.in_l) * distance
        tail = reached + self.c_tail(s) / follower
        return max(x_side, tp_side), tail

    # energy, fJ

    def latch_charge(self, s, code):
        """Charge that VDDV gives the latch over a read and its reset, fC."""
        vdd = self.vdd
        n = self.fit.n
        _, x_drop = self.thresholds(s)
        _, tau = self.regeneration(s, code)
        sides = 2 * self.c_tp(s) * vdd + self.trim_step_cap(s, code) * ELEMENT_SWING
        x_nodes = self.c_x(s) * (vdd + x_drop)
        tail = self.c_tail(s) * self.op.tail_reset
        channel = 2 * n.cox * s.in_w * s.in_l * max(vdd - self.op.vth_in, 0.0)
        crowbar = CROWBAR_SHARE * self.tail_current(s) * tau
        saei = self.c_saei(s) * vdd
        return sides + x_nodes + tail + channel + crowbar + saei

    def latch_energy(self, s, code):
        return self.vdd * self.latch_charge(s, code)

    @remembered
    def restore_time(self, s):
        """Time for the cross pfet to lift the losing node back by |Vtp| after the decision, ns."""
        p = self.fit.p
        _, x_drop = self.thresholds(s)
        current = p.current(s.cp_w, s.cp_l, self.vdd - p.vt_at(s.cp_l))
        return self.c_x(s) * x_drop / current

    def fight_energy(self, s):
        """Energy of the losing side's detector holding its set-reset nfet half on against the
        latch's pfet on VDD_AO until the cross pfet has restored the node, fJ."""
        p = self.fit.p
        width, length = netlist.device_size("sa_latch", "xlap")
        current = p.current(width, length, self.vdd - p.vt_at(length))
        return self.vdd * current * self.restore_time(s)

    @remembered
    def balance_tau(self, s):
        """Regeneration time constant at the balance point, from the balance deck's gm of both
        devices at the reference sizes. Below threshold both carry the balance current, which
        goes as the geometric mean of their strengths, and gm goes with the current."""
        n, p, ref, c = self.fit.n, self.fit.p, self.op.sizes, self.coefficients
        scale = math.sqrt(n.strength(s.cn_w, s.cn_l) / n.strength(ref.cn_w, ref.cn_l)
                          * p.strength(s.cp_w, s.cp_l) / p.strength(ref.cp_w, ref.cp_l))
        return self.c_x(s) / (c["balance_gm_us"] * scale)

    # power gate

    @remembered
    def header(self, s):
        """Saturation current (uA), on-resistance (V/uA) and |Vt| of the header."""
        p, vdd = self.fit.p, self.vdd
        vt = p.vt_at(s.header_l)
        k = p.k_at(s.header_l, vdd - vt)
        i_sat = k * p.strength(s.header_w, s.header_l) * (vdd - vt) ** 2
        r_on = 1 / (2 * k * p.strength(s.header_w, s.header_l) * (vdd - vt))
        return i_sat, r_on, vt

    @remembered
    def decap(self, s):
        return self.fit.mim_area * (DECAP_WIDTH + self.fit.mim_edge) * (s.decap_l + self.fit.mim_edge)

    @remembered
    def vddv_own(self, s):
        """VDDV capacitance besides the decap: the latch nodes charge through the reset pfets on a wake."""
        p = self.fit.p
        latch = 2 * self.c_x(s) + 2 * self.c_tp(s) + self.c_tail(s)
        return latch + p.diffusion(s.header_w) + p.cov * s.header_w + LOADS["vddv_wire"]

    def wake(self, s):
        i_sat, r_on, vt = self.header(s)
        return settle_time(self.decap(s) + self.vddv_own(s), self.vdd, i_sat, r_on, vt)

    def droop(self, s):
        _, r_on, _ = self.header(s)
        return r_on * READ_ENERGY_FJ / (self.vdd * READ_PERIOD_NS) * 1e3

    def dip(self, s):
        """VDDV dip in the reset burst (mV): the reset charge, drawn over the reset time, from the
        decap and the header together."""
        _, r_on, _ = self.header(s)
        x_side, _ = self.reset(s)
        _, x_drop = self.thresholds(s)
        charge = (self.c_x(s) * (self.vdd + x_drop) + 2 * self.c_tp(s) * self.vdd
                  + self.c_tail(s) * self.op.tail_reset)
        reservoir = self.decap(s) + LOADS["vddv_wire"]
        burst = max(x_side, 1e-3)
        constant = r_on * reservoir
        return charge * r_on / burst * (1 - math.exp(-burst / constant)) * 1e3

    def leakage(self, s):
        return self.off_current.current(s.header_w, s.header_l)

    # all figures

    def figures(self, s):
        if s not in self._figures:
            if len(self._figures) > 4096:
                self._figures.clear()
            self._figures[s] = self.calibrated(self.raw_figures(s), self.calibration, self.coefficients)
        return self._figures[s]

    # figure -> calibration group; a group's factor is deck over equation at the reference sizes
    GROUPS = {
        "step_mv": "step", "range_mv": "range", "buffer_ns": "buffer", "core_ns": "core",
        "core_zero_ns": "core", "tau_ns": "tau", "reset_ns": "reset", "tail_ns": "tail",
        "dip_mv": "dip", "latch_energy_fj": "energy", "latch_energy_zero_fj": "energy",
        "wake_ns": "wake", "droop_mv": "droop", "header_leakage_na": "leakage", "overdrive_v": "overdrive",
    }

    @classmethod
    def calibrated(cls, raw, calibration, coefficients, undo=False):
        figures = dict(raw)
        for key, group in cls.GROUPS.items():
            factor = calibration.get(group, 1.0)
            figures[key] = raw[key] / factor if undo else raw[key] * factor
        output = coefficients.get("output_ns", 0.0)
        figures["output_ns"] = output
        figures["delay_ns"] = figures["buffer_ns"] + figures["core_ns"] + output
        figures["delay_zero_ns"] = figures["buffer_ns"] + figures["core_zero_ns"] + output
        figures["small_ns"] = figures["delay_zero_ns"] + figures["tau_ns"] * math.log(SPLIT_V / SMALL_SPLIT_V)
        rest = coefficients.get("energy_rest_fj", 0.0) + raw["fight_fj"] - coefficients.get("fight_fj", raw["fight_fj"])
        figures["energy_fj"] = max(figures["latch_energy_fj"], figures["latch_energy_zero_fj"]) + rest
        figures["leakage_na"] = figures["header_leakage_na"] + coefficients.get("shifter_na", 0.0)
        return figures

    @classmethod
    def uncalibrated(cls, figures, calibration, coefficients):
        return cls.calibrated(figures, calibration, coefficients, undo=True)

    def raw_figures(self, s):
        t_int, imbalance = self.integration(s, TRIM_CODES)
        t_regen, tau = self.regeneration(s, TRIM_CODES)
        t_int_zero, _ = self.integration(s, 0)
        t_regen_zero, tau_zero = self.regeneration(s, 0)
        offset = self.offset(s)
        reset, tail = self.reset(s)
        return {
            "overdrive_v": self.pair_overdrive(s),
            "tail_ua": self.tail_current(s),
            "c_x_ff": self.c_x(s),
            "c_tp_ff": self.c_tp(s),
            "c_saei_ff": self.c_saei(s),
            "buffer_ns": self.buffer_delay(s),
            "integration_ns": t_int,
            "imbalance_v": imbalance,
            "core_ns": t_int + t_regen,
            "core_zero_ns": t_int_zero + t_regen_zero,
            "tau_ns": self.balance_tau(s) if "balance_gm_us" in self.coefficients else tau_zero,
            "fight_fj": self.fight_energy(s),
            "offset_mv": offset["total"],
            "offset_pair_mv": offset["pair"],
            "offset_cn_mv": offset["cross_n"],
            "offset_rest_mv": offset["rest"],
            "weight_cn": self.cross_weight(s),
            "weight_in": self.coefficients["weight_in"],
            "step_mv": self.trim_offset(s, 1),
            "range_mv": self.trim_offset(s, TRIM_CODES),
            "reset_ns": reset,
            "tail_ns": tail,
            "latch_energy_fj": self.latch_energy(s, TRIM_CODES),
            "latch_energy_zero_fj": self.latch_energy(s, 0),
            "decap_ff": self.decap(s),
            "wake_ns": self.wake(s),
            "droop_mv": self.droop(s),
            "dip_mv": self.dip(s),
            "header_leakage_na": self.leakage(s),
        }
