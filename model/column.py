"""The column's model: trim transfer, regeneration, resolve delay and the noise estimate."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr

from sizing.equations import imbalance, integration_time, regeneration_time, trim_shift

SPLIT_V = 0.05
CODES = range(-15, 16)
BITS = 4
TAU_FROM_V = 0.02
TAU_TO_V = 0.2


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    """What the block runs give at one corner. fF, V, uA, uA/V and ns, as in sizing/equations.py."""
    vdd: float
    i_tail: float            # both sides, start of integration
    current_per_gm: float    # Id/gm of one input device
    c_tail: float
    c_x: float
    c_tp: float              # TP with Y moving with it, code 0
    c_tq: float              # TQ with X moving with it, code 0
    steps_tp: list           # added to TP by bits 0 to 3 on the TP side
    steps_tq: list           # added to TQ by bits 0 to 3 on the TQ side
    cal_tp: float            # added to TP and TQ by CAL
    cal_tq: float
    tail_drop: float         # tail node from its reset level to its integrating level
    tp_drop: float           # TP drop before the cross nfet conducts
    x_drop: float            # X drop that opens the cross pfet
    tau: float               # regeneration time constant, ns
    buffer: dict             # SAE to saei, ns, by DOUT edge ("rise", "fall")
    output: dict             # X or Y at VDDV/2 to DOUT, ns, by DOUT edge

    @property
    def gm(self):
        return self.i_tail / 2 / self.current_per_gm

    @property
    def c_side(self):
        """TP and TQ at code 0, alike: their measured difference is the holding sources' own."""
        return (self.c_tp + self.c_tq) / 2


def bits(code):
    magnitude = abs(int(code))
    if magnitude > 15:
        raise ModelError(f"trim code {code} is outside -15..15")
    return [bit for bit in range(BITS) if (magnitude >> bit) & 1]


def side_steps(parameters, code, cal=False):
    """Capacitance (fF) that a code and CAL add to TP and to TQ: positive codes weigh TP."""
    added = sum((parameters.steps_tp if code > 0 else parameters.steps_tq)[bit] for bit in bits(code))
    tp, tq = (added, 0.0) if code > 0 else (0.0, added)
    if cal:
        tp, tq = tp + parameters.cal_tp, tq + parameters.cal_tq
    return tp, tq


def trip_mv(parameters, code, cal=False):
    """Trip shift from code 0 with CAL low, mV of V(INP) - V(INN)."""
    tp, tq = side_steps(parameters, code, cal)
    base = parameters.c_side
    return trim_shift(parameters.current_per_gm, base + tp, base + tq, parameters.c_x,
                      parameters.tp_drop, parameters.x_drop) * 1e3


def transfer(parameters):
    """(code, trim_mv, cal_mv) for codes -15 to 15."""
    rows = []
    for code in CODES:
        trim = trip_mv(parameters, code)
        rows.append((code, trim, trip_mv(parameters, code, cal=True) - trim))
    return rows


def step_figures(rows):
    """Mean step, and the largest and smallest code-to-code step over the mean, from a transfer."""
    trims = [trim for _, trim, _ in sorted(rows)]
    steps = np.diff(trims)
    if len(steps) == 0:
        raise ModelError("a transfer of one code has no step")
    mean = (trims[-1] - trims[0]) / len(steps)
    if mean <= 0:
        raise ModelError(f"the trip falls with the code ({trims[0]:.3f} to {trims[-1]:.3f} mV)")
    return {"step_mv": mean, "largest_step_steps": float(max(steps)) / mean,
            "smallest_step_steps": float(min(steps)) / mean}


def residual_mv(rows):
    """Worst residual offset that a rounding search leaves: half the largest step of the transfer."""
    trims = [trim for _, trim, _ in sorted(rows)]
    return float(max(np.diff(trims))) / 2


# delay

def winner(data):
    """Side whose TP falls first: DOUT = 1 when INP wins."""
    return "tp" if data == 1 else "tq"


def core(parameters, code, data, split=SPLIT_V):
    """Integration and regeneration (ns) of one read, and the imbalance it starts regenerating from."""
    p = parameters
    tp, tq = side_steps(p, code)
    c_side = p.c_side + (tp if winner(data) == "tp" else tq)
    t_int = integration_time(p.c_tail, p.tail_drop, p.i_tail, c_side, p.c_x, p.tp_drop, p.x_drop)
    start = imbalance(p.gm, split, t_int, c_side, p.c_x, p.vdd / 2)
    t_regen = regeneration_time(p.tau, start, p.vdd, c_side, p.c_x, p.x_drop, p.i_tail)
    return t_int, t_regen, start


def delay(parameters, code, data):
    """SAE to DOUT (ns) at 50 mV from the trip: buffer, integration, regeneration, output chain."""
    edge = "rise" if data == 1 else "fall"
    t_int, t_regen, _ = core(parameters, code, data)
    return parameters.buffer[edge] + t_int + t_regen + parameters.output[edge]


def delays(parameters, codes=(-15, 0, 15)):
    return {(code, data): delay(parameters, code, data) for code in codes for data in (0, 1)}


def delay_error_pct(model, transistor):
    """Worst relative error over the cases that both hold, in % of the transistor delay.

    Each case is a (code, data) read; a case missing on either side is an error, as the
    comparison would silently shrink.
    """
    if not transistor:
        raise ModelError("no transistor delays to compare with")
    if set(model) != set(transistor):
        raise ModelError(f"the model has cases {sorted(model)} and the transistors {sorted(transistor)}")
    errors = {case: 100 * (model[case] - transistor[case]) / transistor[case] for case in sorted(transistor)}
    worst = max(sorted(errors), key=lambda case: abs(errors[case]))
    return abs(errors[worst]), worst, errors


# regeneration time constant from a block run

def fit_tau(times, difference, low=TAU_FROM_V, high=TAU_TO_V):
    """tau (ns) of X - Y growing as exp(t / tau), fitted on ln|X - Y| from low to high V.

    The window starts at the last time |X - Y| rises through low before it first reaches high,
    so the kickback's wiggles ahead of the growth are left out.
    """
    times = np.asarray(times, dtype=float)
    size = np.abs(np.asarray(difference, dtype=float))
    above = np.nonzero(size >= high)[0]
    if len(above) == 0:
        raise ModelError(f"X - Y never reaches {high * 1e3:.0f} mV")
    end = above[0]
    below = np.nonzero(size[:end] < low)[0]
    if len(below) == 0:
        raise ModelError(f"X - Y starts above {low * 1e3:.0f} mV, so its growth is not seen")
    start = below[-1] + 1
    if end - start < 4:
        raise ModelError("too few points between the fit's limits")
    slope, _ = np.polyfit(times[start:end + 1], np.log(size[start:end + 1]), 1)
    if slope <= 0:
        raise ModelError("X - Y does not grow")
    return 1 / slope


# noise, an estimate

def noise_rms(frequencies, density, window):
    """Input-referred rms noise (V) of a pair integrating for window seconds, an estimate.

    The .noise density of the current difference at the balance point, referred to the input,
    is weighted by the integrator's |sin(pi f T) / (pi f T)|^2 and summed over frequency.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise ModelError("the noise spectrum is not a rising set of frequencies with densities")
    weight = np.sinc(frequencies * window) ** 2
    values = density ** 2 * weight
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequencies))))


def error_rate_log10(margin, sigma):
    """log10 of the chance that noise of sigma (rms) turns a margin the wrong way, an estimate."""
    if sigma <= 0:
        raise ModelError("noise of zero or less")
    return float(log_ndtr(-margin / sigma)) / math.log(10)
