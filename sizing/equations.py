"""First-order equations of the column: offset, trim step, delay, energy, wake, droop, leakage."""

import math
from dataclasses import dataclass

from . import kit
from .budgets import (BUDGETS, BUFFER_INPUT, CROWBAR_SHARE, DECAP_WIDTH, ELEMENTS_PER_STEP, LOADS,
                      OUTPUT_STAGES, RESET_L, SAE_STAGES, SHIFTER_LEAKAGE_NA, SPLIT_V, TRIM_CODES)
from .decks import read_current_ua

ELEMENTS = 2 * (ELEMENTS_PER_STEP * TRIM_CODES + 1)     # both sides, the half unit and its dummy


@dataclass
class Operating:
    """Coefficients taken from the latch decks at one condition, with the sizes they were taken at."""
    sizes: object
    vov_in: float          # V, input pair at the start of integration
    vth_in: float
    k_in: float            # uA/V^2
    i_tail: float          # uA
    vth_tail: float
    k_tail: float          # uA/V^2, includes the tail's triode operation
    vov_p: float           # V, cross-coupled pfet at the balance point
    gm_balance: float      # uS, both cross-coupled devices of one side at the balance point
    gm_over_i_n: float     # 1/V, cross-coupled nfet at the balance point
    strength_ratio: float  # (Wn/Leff_n) / (Wp/Leff_p) of these sizes
    inversion: float       # (Id/gm) / (Vov/2) of the input pair, 1 in strong inversion
    tail_drop: float       # V, the tail node from its reset level to its integrating level

    @classmethod
    def from_decks(cls, sizes, fit, start, meta):
        n, p = fit.n, fit.p
        vov_in = start["vgs_in"] - start["vth_in"]
        id_in = abs(start["id_in"]) * 1e6
        i_tail = abs(start["id_tail"]) * 1e6
        vdd = fit.vdd
        k_in = id_in / (sizes.in_w / n.leff(sizes.in_l) * vov_in ** 2)
        k_tail = i_tail / (sizes.tail_w / n.leff(sizes.tail_l) * (vdd - start["vth_tail"]) ** 2)
        vov_p = abs(meta["vgs_p"]) - abs(meta["vth_p"])
        gm_balance = (abs(meta["gm_p"]) + abs(meta["gm_n"])) * 1e6
        gm_over_i_n = abs(meta["gm_n"]) / abs(meta["id_n"])
        ratio = (sizes.cn_w / n.leff(sizes.cn_l)) / (sizes.cp_w / p.leff(sizes.cp_l))
        inversion = id_in / (abs(start["gm_in"]) * 1e6) / (vov_in / 2)
        tail_drop = max(start["v_tail_reset"] - start["v_tail"], 0.0)
        return cls(sizes, vov_in, start["vth_in"], k_in, i_tail, start["vth_tail"], k_tail, vov_p,
                   gm_balance, gm_over_i_n, ratio, inversion, tail_drop)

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


def settle_time(capacitance, vdd, i_sat, r_on, vt, fraction):
    """Charge a node from 0 V through a pfet: saturated until the node reaches |Vt|, then RC."""
    return capacitance * vt / i_sat + r_on * capacitance * math.log(max((vdd - vt) / (fraction * vdd), 1.0))


class Column:
    """The equations at one condition, for any sizes near those the coefficients came from."""

    def __init__(self, fit, operating, off_current, targets=None, calibration=None):
        self.fit = fit
        self.calibration = dict(calibration or {})
        self.op = operating
        self.off_current = off_current
        self.targets = dict(BUDGETS if targets is None else targets)
        self.vdd = fit.vdd
        self.mismatch_n = kit.mismatch_law(kit.NFET)
        self.mismatch_p = kit.mismatch_law(kit.PFET)
        self._figures = {}
        self._memo = {}

    # currents

    @remembered
    def tail_current(self, s):
        n, op, ref = self.fit.n, self.op, self.op.sizes
        vt = op.vth_tail + n.vt_at(s.tail_l) - n.vt_at(ref.tail_l)
        drive = self.vdd - vt
        k = op.k_tail * n.k_at(s.tail_l, drive) / n.k_at(ref.tail_l, self.vdd - op.vth_tail)
        return k * s.tail_w / n.leff(s.tail_l) * drive ** 2

    @remembered
    def pair_overdrive(self, s):
        n, op, ref = self.fit.n, self.op, self.op.sizes
        k = op.k_in * n.k_at(s.in_l, op.vov_in) / n.k_at(ref.in_l, op.vov_in)
        return math.sqrt(self.tail_current(s) / 2 / (k * s.in_w / n.leff(s.in_l)))

    # node capacitances, fF

    @remembered
    def c_x(self, s):
        n, p = self.fit.n, self.fit.p
        drains = n.diffusion(s.cn_w) + p.diffusion(s.cp_w) + p.diffusion(s.reset_w)
        overlaps = n.cov * s.cn_w + p.cov * s.cp_w + p.cov * s.reset_w
        gates = n.gate(s.cn_w, s.cn_l) + p.gate(s.cp_w, s.cp_l)
        return drains + overlaps + gates + LOADS["x_gate"] + LOADS["x_wire"]

    @remembered
    def c_tp(self, s, elements_on=0):
        return self.c_tp_own(s, elements_on) + self.fit.n.gate_saturated(s.cn_w, s.cn_l)

    @remembered
    def c_tp_own(self, s, elements_on=0):
        """TP without the cross nfet's gate, whose far side (Y) falls with TP while the latch integrates."""
        n, p, fit = self.fit.n, self.fit.p, self.fit
        junctions = n.diffusion(s.in_w) + n.diffusion(s.cn_w) + p.diffusion(s.reset_w)
        couplings = n.cov * s.in_w + p.cov * s.reset_w
        elements = (ELEMENTS // 2) * fit.element_off(s.element_w, s.element_l)
        elements += elements_on * fit.element_step(s.element_w, s.element_l)
        return junctions + couplings + elements + LOADS["tp_wire"]

    @remembered
    def c_tail(self, s):
        n = self.fit.n
        return (n.diffusion(s.tail_w) + 2 * n.diffusion(s.in_w) + 2 * n.gate_saturated(s.in_w, s.in_l)
                + LOADS["tail_wire"])

    @remembered
    def c_saei(self, s):
        return self.fit.n.gate(s.tail_w, s.tail_l) + 4 * self.fit.p.gate(s.reset_w, RESET_L) + LOADS["saei_wire"]

    # integration

    @remembered
    def thresholds(self, s):
        """TP drop before the cross nfet conducts (with body effect), and the X drop that opens the pfet."""
        n, p = self.fit.n, self.fit.p
        gamma = n.gamma_at(s.cn_l)
        tp_drop = (n.vt_at(s.cn_l) + gamma * self.vdd) / (1 + gamma)
        x_drop = p.vt_at(s.cp_l)
        return tp_drop, x_drop

    @remembered
    def integration_charge(self, s):
        """Charge each side removes before regeneration: TP falls by both thresholds, X by |Vtp|."""
        tp_drop, x_drop = self.thresholds(s)
        span = min(tp_drop + x_drop, self.vdd)
        return self.c_tp_own(s) * span + self.c_x(s) * x_drop, span

    @remembered
    def integration(self, s):
        """Time until X has fallen by |Vtp|, and the X-Y imbalance the input split has built by then.

        The shared tail node first settles from its reset level, then each side's half of the
        tail current takes TP down to the cross nfet's threshold and X with TP by |Vtp|.
        """
        tp_drop, x_drop = self.thresholds(s)
        i_tail = self.tail_current(s)
        c_tp, c_x = self.c_tp_own(s), self.c_x(s)
        tail = self.c_tail(s) * self.op.tail_drop / i_tail
        time = tail + (c_tp * tp_drop + (c_tp + c_x) * x_drop) / (i_tail / 2)
        gm = i_tail / 2 / self.current_per_gm(s)
        imbalance = min(gm * SPLIT_V * time / (c_tp + c_x), self.vdd / 2)
        return time, imbalance

    @remembered
    def regeneration(self, s):
        """Time from the imbalance to a VDDV/2 split of X and Y.

        The tail current still limits the winning side, whose X and TP must fall about another
        VDDV/2 on half of it; the small-signal growth, tau = C_X / gm_n with the cross nfets at
        half the tail current each, adds tau ln(VDDV / imbalance).
        """
        n = self.fit.n
        _, imbalance = self.integration(s)
        current = self.tail_current(s) / 2
        strength = s.cn_w / n.leff(s.cn_l)
        overdrive = math.sqrt(current / (n.k_at(s.cn_l, 0.3) * strength))
        overdrive = math.sqrt(current / (n.k_at(s.cn_l, overdrive) * strength))
        tau = self.c_x(s) / (2 * current / overdrive)
        slew = (self.c_x(s) + self.c_tp_own(s)) * (self.vdd / 2) / current
        return slew + tau * math.log(self.vdd / imbalance), tau

    @remembered
    def balance_tau(self, s):
        """Time constant at the DC balance point, where a split near the trip point leaves the latch.

        The deck's own gm of both devices is used, because near threshold no square law holds.
        """
        return self.c_x(s) / self.op.gm_balance

    @remembered
    def strength_needed(self, s):
        """(Wn/Leff_n)/(Wp/Leff_p) that puts the pfets at the target overdrive.

        The nfet sits near threshold at the balance point, so its current follows
        exp(Vgs/(n phi_t)) and every volt the node must move costs a factor in strength.
        """
        n, p, op, ref = self.fit.n, self.fit.p, self.op, self.op.sizes
        slope = 1 / op.gm_over_i_n
        target = self.targets["pfet_overdrive_min_v"]
        if target <= 0:
            return 0.0
        measured = max(op.vov_p, 0.02)
        move = target - measured
        shift = (n.vt_at(s.cn_l) - n.vt_at(ref.cn_l)) + (p.vt_at(s.cp_l) - p.vt_at(ref.cp_l))
        return op.strength_ratio * (target / measured) ** 2 * math.exp((move + shift) / slope)

    def strength(self, s):
        return (s.cn_w / self.fit.n.leff(s.cn_l)) / (s.cp_w / self.fit.p.leff(s.cp_l))

    # gates outside the core, as fanout-of-4 inverters

    def inverter_delay(self, fanout):
        n, p, vdd = self.fit.n, self.fit.p, self.vdd
        wn, wp = BUFFER_INPUT
        r_n = 0.75 * vdd / n.current(wn, kit.MIN_L, vdd - n.vt_at(kit.MIN_L))
        r_p = 0.75 * vdd / p.current(wp, kit.MIN_L, vdd - p.vt_at(kit.MIN_L))
        c_in = n.gate(wn, kit.MIN_L) + p.gate(wp, kit.MIN_L)
        c_self = n.diffusion(wn) + p.diffusion(wp)
        return 0.69 * (r_n + r_p) / 2 * (fanout * c_in + c_self), c_in

    @remembered
    def sae_buffer(self, s):
        _, c_in = self.inverter_delay(1)
        fanout = math.sqrt(max(self.c_saei(s) / c_in, 1.0))
        delay, _ = self.inverter_delay(fanout)
        return SAE_STAGES * delay, fanout

    def output_stages(self):
        delay, _ = self.inverter_delay(4)
        return OUTPUT_STAGES * delay

    # offset, mV

    @remembered
    def offset_gains(self, s):
        """Input-referred factors of the latch's threshold mismatch, through the charge balance."""
        charge, _ = self.integration_charge(s)
        half = self.current_per_gm(s)
        g_n = half * self.c_tp_own(s) / charge
        g_p = half * (self.c_tp_own(s) + self.c_x(s)) / charge
        return g_n, g_p

    def offset(self, s):
        g_n, g_p = self.offset_gains(s)
        pair = math.sqrt(2) * self.mismatch_n.sigma_vt(s.in_w, s.in_l) * 1e3
        cross_n = g_n * math.sqrt(2) * self.mismatch_n.sigma_vt(s.cn_w, s.cn_l) * 1e3
        cross_p = g_p * math.sqrt(2) * self.mismatch_p.sigma_vt(s.cp_w, s.cp_l) * 1e3
        rest = self.targets["offset_rest_mv"]
        total = math.sqrt(pair ** 2 + cross_n ** 2 + cross_p ** 2 + rest ** 2)
        return {"total": total, "pair": pair, "cross_n": cross_n, "cross_p": cross_p, "rest": rest}

    # trim, mV

    def current_per_gm(self, s):
        """Id/gm of the input pair, Vov/2 in strong inversion, corrected by the deck's own ratio."""
        return self.pair_overdrive(s) / 2 * self.op.inversion

    @remembered
    def trim_capacitance(self, s):
        """Capacitance that a trim unit is weighed against.

        A unit holds its channel only while TP is well above threshold, which is the first
        drop, to the cross nfet's turn-on. Each side removes charge from TP over both drops.
        """
        tp_drop, x_drop = self.thresholds(s)
        return self.c_tp_own(s) * (tp_drop + x_drop) / tp_drop

    def trim_offset(self, s, code):
        """Offset that code units on TP add: the sides' currents split in the ratio of their charges."""
        added = code * ELEMENTS_PER_STEP * self.fit.element_step(s.element_w, s.element_l)
        ratio = added / self.trim_capacitance(s)
        return 2 * self.current_per_gm(s) * ratio / (2 + ratio) * 1e3

    def trim(self, s):
        step = self.trim_offset(s, 1)
        end = self.trim_offset(s, TRIM_CODES) - self.trim_offset(s, TRIM_CODES - 1)
        return {"step": step, "end_step": end, "range": self.trim_offset(s, TRIM_CODES),
                "half": self.trim_offset(s, 0.5)}

    # energy, fJ

    def energy(self, s):
        vdd = self.vdd
        _, x_drop = self.thresholds(s)
        _, tau = self.regeneration(s)
        swing = vdd ** 2 * (2 * self.c_tp(s) + self.c_x(s))
        tail = vdd * self.c_tail(s) * (self.vdd - self.op.vth_in - self.op.vov_in + self.op.tail_drop)
        restore = vdd * self.c_x(s) * x_drop
        crowbar = vdd * CROWBAR_SHARE * self.tail_current(s) * tau
        return swing + tail + restore + crowbar

    def sae_energy(self, s):
        _, fanout = self.sae_buffer(s)
        return self.vdd ** 2 * self.c_saei(s) * (1 + 1 / fanout)

    # reset, ns

    def reset(self, s):
        p, vdd = self.fit.p, self.vdd
        vt = p.vt_at(RESET_L)
        i_sat = p.current(s.reset_w, RESET_L, vdd - vt)
        r_on = 1 / (2 * p.k_at(RESET_L, vdd - vt) * s.reset_w / p.leff(RESET_L) * (vdd - vt))
        worst = max(self.c_x(s), self.c_tp(s))
        return settle_time(worst, vdd, i_sat, r_on, vt, self.targets["wake_settle"])

    # power gate

    @remembered
    def header(self, s):
        """Saturation current (uA), on-resistance (V/uA) and |Vt| of the header."""
        p, vdd = self.fit.p, self.vdd
        vt = p.vt_at(s.header_l)
        length = 2 * s.header_l if s.stacked else s.header_l
        i_sat = p.k_at(length, vdd - vt) * s.header_w / p.leff(length) * (vdd - vt) ** 2
        r_on = 1 / (2 * p.k_at(length, vdd - vt) * s.header_w / p.leff(length) * (vdd - vt))
        return i_sat, r_on, vt

    @remembered
    def vddv_own(self, s):
        """VDDV capacitance besides the decap: the latch nodes charge through the reset pfets on a wake."""
        p = self.fit.p
        latch = 2 * self.c_x(s) + 2 * self.c_tp(s) + self.c_tail(s)
        header = p.diffusion(s.header_w) + p.cov * s.header_w * (2 if s.stacked else 1)
        return latch + header + LOADS["vddv_other"]

    @remembered
    def decap(self, s):
        return self.fit.mim_area * (DECAP_WIDTH + self.fit.mim_edge) * (s.decap_l + self.fit.mim_edge)

    def wake(self, s):
        i_sat, r_on, vt = self.header(s)
        capacitance = self.decap(s) + self.vddv_own(s)
        return settle_time(capacitance, self.vdd, i_sat, r_on, vt, self.targets["wake_settle"])

    def droop(self, s):
        _, r_on, _ = self.header(s)
        return r_on * read_current_ua(self.vdd) * 1e3

    def sense_dip(self, s):
        """VDDV dip (mV) while the restoring pfet recharges the losing node, held by the decap alone."""
        _, x_drop = self.thresholds(s)
        _, tau = self.regeneration(s)
        charge = self.c_x(s) * x_drop + CROWBAR_SHARE * self.tail_current(s) * tau
        return charge / (self.decap(s) + LOADS["vddv_other"]) * 1e3

    def leakage(self, s):
        return self.off_current[s.stacked].current(s.header_w, s.header_l)

    # all figures

    def figures(self, s):
        if s not in self._figures:
            if len(self._figures) > 4096:
                self._figures.clear()
            self._figures[s] = self._all_figures(s)
        return self._figures[s]

    def _all_figures(self, s):
        return self.calibrated(self.raw_figures(s), self.calibration)

    @staticmethod
    def calibrated(raw, calibration, undo=False):
        """Scale the figures that the decks measure by their deck-over-equation factors."""
        figures = dict(raw)
        groups = {
            "core": ("core_ns",),
            "energy": ("energy_fj",),
            "step": ("step_mv", "end_step_mv", "range_mv", "half_mv"),
            "wake": ("wake_ns",),
            "droop": ("droop_mv",),
            "leakage": ("header_leakage_na",),
        }
        for group, keys in groups.items():
            factor = calibration.get(group, 1.0)
            for key in keys:
                figures[key] = raw[key] / factor if undo else raw[key] * factor
        figures["delay_ns"] = figures["sae_ns"] + figures["core_ns"] + figures["output_ns"]
        figures["leakage_na"] = figures["header_leakage_na"] + SHIFTER_LEAKAGE_NA
        return figures

    @staticmethod
    def uncalibrated(figures, calibration):
        return Column.calibrated(figures, calibration, undo=True)

    def raw_figures(self, s):
        t_int, imbalance = self.integration(s)
        t_regen, tau = self.regeneration(s)
        t_sae, _ = self.sae_buffer(s)
        t_out = self.output_stages()
        offset = self.offset(s)
        trim = self.trim(s)
        return {
            "overdrive_v": self.pair_overdrive(s),
            "tail_ua": self.tail_current(s),
            "c_x_ff": self.c_x(s),
            "c_tp_ff": self.c_tp(s),
            "c_saei_ff": self.c_saei(s),
            "sae_ns": t_sae,
            "integration_ns": t_int,
            "imbalance_v": imbalance,
            "tau_ns": tau,
            "balance_tau_ns": self.balance_tau(s),
            "regeneration_ns": t_regen,
            "output_ns": t_out,
            "core_ns": t_int + t_regen,
            "delay_ns": t_sae + t_int + t_regen + t_out,
            "offset_mv": offset["total"],
            "offset_pair_mv": offset["pair"],
            "offset_cn_mv": offset["cross_n"],
            "offset_cp_mv": offset["cross_p"],
            "step_mv": trim["step"],
            "end_step_mv": trim["end_step"],
            "range_mv": trim["range"],
            "half_mv": trim["half"],
            "energy_fj": self.energy(s),
            "sae_energy_fj": self.sae_energy(s),
            "reset_ns": self.reset(s),
            "strength": self.strength(s),
            "strength_needed": self.strength_needed(s),
            "decap_ff": self.decap(s),
            "wake_ns": self.wake(s),
            "droop_mv": self.droop(s),
            "sense_dip_mv": self.sense_dip(s),
            "header_leakage_na": self.leakage(s),
            "leakage_na": self.leakage(s) + SHIFTER_LEAKAGE_NA,
        }
