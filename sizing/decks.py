"""Small circuit decks of the latch core and the header, written by the flow itself."""

from . import kit, spice
from .budgets import DECAP_WIDTH, ELEMENTS_PER_STEP, LOADS, READ_ENERGY_FJ, READ_PERIOD_NS, RESET_L, TRIM_CODES


def latch_core(sizes, tp_code=0, half=False):
    """StrongARM core on vddv with its trim elements. Elements with source and drain on 'ao' are off."""
    s = sizes
    lines = [
        kit.fet("xtail", "tail", "saei", "0", "0", "n", s.tail_w, s.tail_l),
        kit.fet("xinp", "tp", "inp", "tail", "0", "n", s.in_w, s.in_l),
        kit.fet("xinn", "tq", "inn", "tail", "0", "n", s.in_w, s.in_l),
        kit.fet("xcnp", "x", "y", "tp", "0", "n", s.cn_w, s.cn_l),
        kit.fet("xcnn", "y", "x", "tq", "0", "n", s.cn_w, s.cn_l),
        kit.fet("xcpp", "x", "y", "vddv", "vddv", "p", s.cp_w, s.cp_l),
        kit.fet("xcpn", "y", "x", "vddv", "vddv", "p", s.cp_w, s.cp_l),
        kit.fet("xrx", "x", "saei", "vddv", "vddv", "p", s.reset_w, RESET_L),
        kit.fet("xry", "y", "saei", "vddv", "vddv", "p", s.reset_w, RESET_L),
        kit.fet("xrp", "tp", "saei", "vddv", "vddv", "p", s.reset_w, RESET_L),
        kit.fet("xrq", "tq", "saei", "vddv", "vddv", "p", s.reset_w, RESET_L),
        f"cx x 0 {LOADS['x_gate'] + LOADS['x_wire']}f",
        f"cy y 0 {LOADS['x_gate'] + LOADS['x_wire']}f",
        f"ctp tp 0 {LOADS['tp_wire']}f",
        f"ctq tq 0 {LOADS['tp_wire']}f",
        f"ctail tail 0 {LOADS['tail_wire']}f",
    ]
    elements_on = ELEMENTS_PER_STEP * tp_code
    for index in range(ELEMENTS_PER_STEP * TRIM_CODES):
        drive = "0" if index < elements_on else "ao"
        lines.append(kit.fet(f"xunit_p{index}", drive, "tp", drive, "0", "n", s.element_w, s.element_l))
        lines.append(kit.fet(f"xunit_q{index}", "ao", "tq", "ao", "0", "n", s.element_w, s.element_l))
    lines.append(kit.fet("xhalf", "0" if half else "ao", "tp", "0" if half else "ao", "0", "n",
                         s.element_w, s.element_l))
    lines.append(kit.fet("xhalf_dummy", "ao", "tq", "ao", "0", "n", s.element_w, s.element_l))
    return lines


def _supplies(condition):
    vdd = condition.vdd
    return [f"vvddv vddv 0 {vdd:.6g}", f"vao ao 0 {vdd:.6g}"]


def integration_start(sizes, condition, name=None):
    """SAE high with every internal node still at VDDV: the input pair at its integrating bias."""
    vdd = condition.vdd
    body = [kit.model_header(condition), *_supplies(condition),
            f"vsae saei 0 {vdd:.6g}", f"vinp inp 0 {vdd:.6g}", f"vinn inn 0 {vdd:.6g}",
            f"vftp tp 0 {vdd:.6g}", f"vftq tq 0 {vdd:.6g}", f"vfx x 0 {vdd:.6g}", f"vfy y 0 {vdd:.6g}",
            *latch_core(sizes)]
    items = {
        "vgs_in": kit.op_param("xinp", "n", "vgs"),
        "vth_in": kit.op_param("xinp", "n", "vth"),
        "id_in": kit.op_param("xinp", "n", "id"),
        "gm_in": kit.op_param("xinp", "n", "gm"),
        "id_tail": kit.op_param("xtail", "n", "id"),
        "vth_tail": kit.op_param("xtail", "n", "vth"),
        "v_tail": "v(tail)",
    }
    deck = _op_deck(name or f"start_{condition.name}", body, items)
    # the tail node's level after a reset, where each read starts from
    deck.control += ["alter vsae dc = 0", "op"] + spice.echo("v_tail_reset", "v(tail)")
    deck.keys.append("v_tail_reset")
    return deck


def metastable(sizes, condition, x_force=None, name=None):
    """SAE high, inputs equal, X tied to Y: the latch's balance point.

    With x_force the balance node is held by a source, which gives the pfet and nfet currents
    at a chosen voltage for the width adjustment.
    """
    vdd = condition.vdd
    body = [kit.model_header(condition), *_supplies(condition),
            f"vsae saei 0 {vdd:.6g}", f"vinp inp 0 {vdd:.6g}", f"vinn inn 0 {vdd:.6g}",
            "vxy x y 0", *latch_core(sizes)]
    if x_force is not None:
        body.append(f"vforce x 0 {x_force:.6g}")
    items = {
        "v_x": "v(x)",
        "v_tp": "v(tp)",
        "vgs_p": kit.op_param("xcpp", "p", "vgs"),
        "vth_p": kit.op_param("xcpp", "p", "vth"),
        "id_p": kit.op_param("xcpp", "p", "id"),
        "gm_p": kit.op_param("xcpp", "p", "gm"),
        "vgs_n": kit.op_param("xcnp", "n", "vgs"),
        "vth_n": kit.op_param("xcnp", "n", "vth"),
        "id_n": kit.op_param("xcnp", "n", "id"),
        "gm_n": kit.op_param("xcnp", "n", "gm"),
    }
    suffix = "forced" if x_force is not None else "free"
    return _op_deck(name or f"meta_{suffix}_{condition.name}", body, items)


def _op_deck(name, body, items):
    control = ["op"]
    for key, expression in items.items():
        control += spice.echo(key, expression)
    return spice.Deck(name, "\n".join(body), control, list(items))


def header_lines(sizes, gate):
    if sizes.stacked:
        return [kit.fet("xhdr_a", "hmid", gate, "vdd", "vdd", "p", sizes.header_w, sizes.header_l),
                kit.fet("xhdr_b", "vddv", gate, "hmid", "vdd", "p", sizes.header_w, sizes.header_l)]
    return [kit.fet("xhdr", "vddv", gate, "vdd", "vdd", "p", sizes.header_w, sizes.header_l)]


def read_current_ua(vdd):
    """Average current of one column reading every period."""
    return READ_ENERGY_FJ / (vdd * READ_PERIOD_NS)


def droop(sizes, condition):
    vdd = condition.vdd
    body = [kit.model_header(condition), f"vdd vdd 0 {vdd:.6g}", "vgate g 0 0",
            *header_lines(sizes, "g"), f"iload vddv 0 {read_current_ua(vdd):.6g}u"]
    return _op_deck(f"droop_{condition.name}", body, {"droop": f"{vdd:.6g} - v(vddv)"})


def leakage(sizes, condition=kit.LEAKAGE):
    """Header off with VDDV held at 0 V, so it sees the whole supply."""
    vdd = condition.vdd
    body = [kit.model_header(condition), f"vdd vdd 0 {vdd:.6g}", f"vgate g 0 {vdd:.6g}",
            "vvddv vddv 0 0", *header_lines(sizes, "g")]
    return _op_deck(f"leak_{condition.name}", body, {"leak": "abs(i(vvddv))"})


def wake(sizes, condition, own_ff):
    """VDDV from 0 V after the header gate falls at 100 ps with a 50 ps edge."""
    vdd = condition.vdd
    body = [kit.model_header(condition), f"vdd vdd 0 {vdd:.6g}",
            f"vgate g 0 pwl(0 {vdd:.6g} 100p {vdd:.6g} 150p 0)",
            *header_lines(sizes, "g"),
            f"xdecap vddv 0 {kit.MIM} w={DECAP_WIDTH} l={sizes.decap_l:.6g}",
            f"cown vddv 0 {own_ff:.6g}f",
            ".ic v(vddv)=0"]
    control = ["tran 2p 6n",
               f"meas tran t_settle when v(vddv)={(1 - 0.02) * vdd:.6g} rise=1"]
    control += spice.echo("wake", "t_settle - 125p")
    return spice.Deck(f"wake_{condition.name}", "\n".join(body), control, ["wake"])


FIRE = 0.3e-9
EDGE = 50e-12
SENSE = 2.2e-9
PERIOD = 5.0e-9


def resolve(sizes, condition, split=0.05):
    """Two reads, X side then Y side, from an ideal SAE edge at the tail gate.

    Returns the core's time from SAE to a VDDV/2 split of X and Y, and the charge that VDDV
    delivers over the first read and its reset.
    """
    vdd = condition.vdd
    low = vdd - split
    swap = FIRE + SENSE + 0.5e-9
    body = [kit.model_header(condition), *_supplies(condition),
            f"vsae saei 0 pulse(0 {vdd:.6g} {FIRE:.4g} {EDGE:.4g} {EDGE:.4g} {SENSE:.4g} {PERIOD:.4g})",
            f"vinp inp 0 pwl(0 {vdd:.6g} {swap:.4g} {vdd:.6g} {swap + EDGE:.4g} {low:.6g})",
            f"vinn inn 0 pwl(0 {low:.6g} {swap:.4g} {low:.6g} {swap + EDGE:.4g} {vdd:.6g})",
            *latch_core(sizes)]
    half = vdd / 2
    start = FIRE + EDGE / 2
    control = [
        f"tran 2p {PERIOD + FIRE + SENSE + 0.2e-9:.4g}",
        "let split_yx = v(y) - v(x)",
        "let split_xy = v(x) - v(y)",
        f"meas tran t_x when split_yx={half:.6g} rise=1",
        f"meas tran t_y when split_xy={half:.6g} rise=1",
        f"meas tran q_read integ i(vvddv) from={FIRE - 0.1e-9:.4g} to={FIRE - 0.1e-9 + PERIOD:.4g}",
    ]
    control += spice.echo("delay_x", f"t_x - {start:.6g}")
    control += spice.echo("delay_y", f"t_y - {start + PERIOD:.6g}")
    control += spice.echo("energy", f"abs(q_read) * {vdd:.6g}")
    return spice.Deck(f"resolve_{condition.name}", "\n".join(body), control, ["delay_x", "delay_y", "energy"])


def trim_step(sizes, condition, guess_mv, code=1, half=False, iterations=9):
    """Input split that balances the latch with code units on TP, by bisection inside one run.

    At each split the latch fires once and the sign of X - Y just before the end of the
    sense phase is the decision.
    """
    vdd = condition.vdd
    bracket = max(3 * guess_mv, 3.0) * 1e-3
    body = [kit.model_header(condition), *_supplies(condition),
            f"vsae saei 0 pulse(0 {vdd:.6g} {FIRE:.4g} {EDGE:.4g} {EDGE:.4g} {SENSE:.4g} {PERIOD:.4g})",
            f"vinp inp 0 {vdd:.6g}", f"vinn inn 0 {vdd:.6g}",
            *latch_core(sizes, tp_code=code, half=half)]
    sample = FIRE + 1.2e-9
    control = []
    for label, split in (("low", -bracket), ("high", bracket)):
        control += [f"alter vinn dc = {vdd - split:.6g}",
                    f"tran 4p {sample + 0.05e-9:.4g}",
                    f"meas tran x_{label} find v(x) at={sample:.4g}",
                    f"meas tran y_{label} find v(y) at={sample:.4g}",
                    f"let side_{label} = x_{label} - y_{label}"]
        control += spice.echo(f"side_{label}", f"side_{label}")
        control.append("destroy all")
    control += [f"let lo = {-bracket:.6g}", f"let hi = {bracket:.6g}", "let count = 0",
                f"while count < {iterations}",
                "  let mid = (lo + hi) / 2",
                f"  let vn = {vdd:.6g} - mid",
                "  alter vinn dc = $&vn",
                f"  tran 4p {sample + 0.05e-9:.4g}",
                f"  meas tran vx find v(x) at={sample:.4g}",
                f"  meas tran vy find v(y) at={sample:.4g}",
                "  if vx < vy",
                "    let hi = mid",
                "  else",
                "    let lo = mid",
                "  end",
                "  let count = count + 1",
                "  destroy all",
                "end"]
    control += spice.echo("trip", "(lo + hi) / 2 * 1000")
    name = f"step_{condition.name}_{'half' if half else code}"
    return spice.Deck(name, "\n".join(body), control, ["side_low", "side_high", "trip"])
