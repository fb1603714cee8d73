"""The flow's decks, built from the block files in design/ with the flow's sizes put in."""

import re

from . import kit, netlist, spice
from .budgets import BITLINE_FF, SOURCE_OHM, SPLIT_V

PERIOD = 5e-9
SAE_AT = 2.6e-9          # SAE rises this long into each read
SAE_HIGH = 2.15e-9
EDGE = 50e-12
SETTLE = 0.02            # share of VDD that a node must be within to count as settled
LEVEL = 0.6              # common mode of X and Y, as a share of VDD, where a trial is judged
CODE_SETTLE = 2          # transients per trip search after its bracket


def _fmt(value):
    return f"{value:.6g}"


def column_wires(inputs=("INP", "INN")):
    """The wire estimates that design/column.spice puts on SL and SLB, moved to the latch inputs."""
    lines = []
    for line in netlist.read_block("column").splitlines():
        match = re.match(r"(cw\w*)\s+(SL|SLB)\s+VSS\s+(\S+)", line, re.I)
        if match:
            node = inputs[0] if match[2].upper() == "SL" else inputs[1]
            lines.append(f"{match[1]} {node} VSS {match[3]}")
    if len(lines) != 2:
        raise netlist.NetlistError("design/column.spice: no wire estimates on SL and SLB")
    return lines


def code_levels(code, level):
    """TS and TM0..3 source levels of a signed trim code."""
    magnitude = abs(round(code))
    if magnitude > 15:
        raise ValueError(f"trim code {code} is outside -15..15")
    return (level if code < 0 else 0.0), [level if (magnitude >> bit) & 1 else 0.0 for bit in range(4)]


# operating points of the latch, inner nodes held by sources

def _latch_op(sizes, condition, name, lines, items):
    vdd = condition.vdd
    body = [kit.model_header(condition), netlist.latch_flat(sizes),
            f"vvddv VDDV 0 {_fmt(vdd)}", f"vao VDD_AO 0 {_fmt(vdd)}",
            f"vsae SAE 0 {_fmt(vdd)}", "vpd PD 0 0",
            f"vinp INP 0 {_fmt(vdd)}", f"vinn INN 0 {_fmt(vdd)}",
            "vts ts 0 0", "vtm tm 0 0", "vcal cal 0 0",
            "xtrim VDD_AO VSS ts tm tm tm tm cal TP TQ trim_array", *lines]
    control = ["op"]
    for key, expression in items.items():
        control += spice.echo(key, expression)
    return spice.Deck(name, "\n".join(body), control, list(items))


def start(sizes, condition):
    """SAE high with TP, TQ, X and Y still at VDDV: the pair at the start of integration."""
    vdd = _fmt(condition.vdd)
    held = [f"vftp TP 0 {vdd}", f"vftq TQ 0 {vdd}", f"vfx X 0 {vdd}", f"vfy Y 0 {vdd}"]
    items = {
        "vgs_in": kit.op_param("xinp", "n", "vgs"),
        "vth_in": kit.op_param("xinp", "n", "vth"),
        "id_in": kit.op_param("xinp", "n", "id"),
        "gm_in": kit.op_param("xinp", "n", "gm"),
        "id_tail": kit.op_param("xtail", "n", "id"),
        "vth_tail": kit.op_param("xtail", "n", "vth"),
        "vds_tail": kit.op_param("xtail", "n", "vds"),
        "v_tail": "v(tail)",
        "v_saei": "v(saei)",
    }
    deck = _latch_op(sizes, condition, f"start_{condition.name}", held, items)
    # the tail's level after a reset, where each read starts from
    deck.control += ["alter vsae dc = 0", "op"] + spice.echo("v_tail_reset", "v(tail)")
    deck.keys.append("v_tail_reset")
    return deck


def balance(sizes, condition):
    """SAE high, inputs equal, X tied to Y: the latch's balance point."""
    items = {
        "v_x": "v(X)",
        "vgs_p": kit.op_param("xcpp", "p", "vgs"),
        "vth_p": kit.op_param("xcpp", "p", "vth"),
        "gm_p": kit.op_param("xcpp", "p", "gm"),
        "gm_n": kit.op_param("xcnp", "n", "gm"),
    }
    return _latch_op(sizes, condition, f"balance_{condition.name}", ["vxy X Y 0"], items)


# trip point of the sense path, mux and latch fed from 60 fF bitlines

def _sense_path(sizes, condition, probes):
    vdd = _fmt(condition.vdd)
    mux = netlist.blocks(sizes, ("column_mux",))["column_mux"]
    lines = [kit.model_header(condition), netlist.latch_flat(sizes, probes), mux,
             *column_wires(),
             f"vvdd vdd 0 {vdd}", f"vvddv VDDV 0 {vdd}", f"vao VDD_AO 0 {vdd}",
             f"vsae sae_source 0 pulse(0 {vdd} 0.3n {EDGE:.3g} {EDGE:.3g} 4n 10n)",
             f"rsae sae_source SAE {SOURCE_OHM['control']}", "vpd PD 0 0",
             f"vbl bl_source 0 {vdd}", f"vblb blb_source 0 {vdd}",
             f"rbl bl_source bl0 {SOURCE_OHM['bitline']}", f"rblb blb_source blb0 {SOURCE_OHM['bitline']}",
             f"cbl0 bl0 0 {BITLINE_FF}f", f"cblb0 blb0 0 {BITLINE_FF}f",
             f"vidle idle 0 {vdd}", f"vsel sel0 0 {vdd}", "vlow low 0 0",
             "xmux vdd VDDV VSS sel0 low low low bl0 idle idle idle blb0 idle idle idle INP INN column_mux",
             "vts ts 0 0", "vtm0 tm0 0 0", "vtm1 tm1 0 0", "vtm2 tm2 0 0", "vtm3 tm3 0 0", "vcal cal 0 0",
             "xtrim VDD_AO VSS ts tm0 tm1 tm2 tm3 cal TP TQ trim_array"]
    return "\n".join(lines)


def trip(sizes, condition, searches, settle=1.2e-9, name=None):
    """Bitline split at which the latch balances, for each search, all in one run.

    A search is (label, code, cal, {probe instance: gate shift in V}, guess in V). Each trial
    fires the latch once from a reset and takes X - Y when their common mode has fallen to
    LEVEL of VDD, which near the trip is linear in the split and has the sign of the
    decision. Two trials bracket the guess (walked outward twice if needed), then regula
    falsi narrows it.
    """
    vdd = condition.vdd
    probes = [("xcnp", 1), ("xinp", 1)]
    body = _sense_path(sizes, condition, probes)
    persistent = ("lo", "hi", "dlo", "dhi", "ds", "s", "sp", "vp", "vn", "moved", "fails")
    control = ["save v(X) v(Y)"] + [f"let {item} = 0" for item in persistent]
    keys = []

    def trial(split, into):
        return [f"let sp = {split}", f"let vp = {_fmt(vdd)} + sp / 2", f"let vn = {_fmt(vdd)} - sp / 2",
                "alter vbl dc = $&vp", "alter vblb dc = $&vn",
                f"tran 5p {0.3e-9 + settle:.4g} 0 10p",
                "let d = v(X) - v(Y)", "let c = (v(X) + v(Y)) / 2", "let dv = 99",
                f"meas tran dv find d when c={_fmt(LEVEL * vdd)} fall=1",
                "if dv > 90", "  let fails = fails + 1", "end",
                f"let {into} = dv", "destroy all"]

    for label, code, cal, shifts, guess in searches:
        sign, bits = code_levels(code, vdd)
        control += [f"alter vts dc = {_fmt(sign)}"]
        control += [f"alter vtm{bit} dc = {_fmt(level)}" for bit, level in enumerate(bits)]
        control.append(f"alter vcal dc = {_fmt(vdd if cal else 0)}")
        for instance, _ in probes:
            control.append(f"alter vshift_{instance} dc = {_fmt(shifts.get(instance, 0.0))}")
        span = max(abs(guess) * 0.25, 1.5e-3)
        control += [f"let lo = {_fmt(guess - span)}", f"let hi = {_fmt(guess + span)}"]
        control += trial("lo", "dlo") + trial("hi", "dhi")
        for _ in range(2):
            control += ["let moved = 0", "if dlo * dhi > 0",
                        "  if abs(dlo) < abs(dhi)", "    let hi = lo", "    let dhi = dlo",
                        f"    let lo = lo - {_fmt(3 * span)}", "    let moved = 1",
                        "  else", "    let lo = hi", "    let dlo = dhi",
                        f"    let hi = hi + {_fmt(3 * span)}", "    let moved = 2", "  end", "end"]
            control += ["if moved = 1"] + ["  " + line for line in trial("lo", "dlo")] + ["end"]
            control += ["if moved = 2"] + ["  " + line for line in trial("hi", "dhi")] + ["end"]
        control += ["if dlo * dhi > 0", "  let fails = fails + 100", "end"]
        for _ in range(CODE_SETTLE):
            control += ["let s = lo - dlo * (hi - lo) / (dhi - dlo)"]
            control += trial("s", "ds")
            control += ["if ds * dlo > 0", "  let lo = s", "  let dlo = ds",
                        "else", "  let hi = s", "  let dhi = ds", "end"]
        control += spice.echo(label, "(lo - dlo * (hi - lo) / (dhi - dlo)) * 1000")
        keys.append(label)
    control += spice.echo("fails", "fails")
    keys.append("fails")
    return spice.Deck(name or f"trip_{condition.name}", body, control, keys, may_fail=["dv"])


# the column in reads

def _column_bench(sizes, condition, sources, extra=()):
    """The column with every block from design/, pair 0 driven through 2 kohm into 60 fF."""
    vdd = _fmt(condition.vdd)
    lines = [kit.model_header(condition), netlist.column(sizes),
             f"vsup vdd_source 0 {vdd}", "rsup vdd_source vdd 1",
             f"vsao vao_source 0 {vdd}", "rsao vao_source vdd_ao 1",
             f"rbl bl_source bl0 {SOURCE_OHM['bitline']}", f"rblb blb_source blb0 {SOURCE_OHM['bitline']}",
             f"cbl0 bl0 0 {BITLINE_FF}f", f"cblb0 blb0 0 {BITLINE_FF}f",
             f"vidle idle_source 0 {vdd}"]
    for index, node in enumerate(("bl1", "bl2", "bl3", "blb1", "blb2", "blb3")):
        lines += [f"ri{index} idle_source {node} {SOURCE_OHM['bitline']}", f"c{node} {node} 0 {BITLINE_FF}f"]
    control_ohm = SOURCE_OHM["control"]
    for node, source in sources.items():
        lines += [f"v{node} {node}_source 0 {source}", f"r{node} {node}_source {node} {control_ohm}"]
    lines += list(extra)
    lines += ["xdut vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3",
              "+ cal ts tm0 tm1 tm2 tm3 dout column", "cdout dout 0 10f"]
    return "\n".join(lines)


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.5g} {_fmt(value)}" for time, value in points) + ")"


def _steps(levels, at=0.1e-9):
    """PWL that holds levels[k] through read k, changing 'at' into the read with a 50 ps edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        time = index * PERIOD + at
        points += [(time, levels[index - 1]), (time + EDGE, levels[index])]
    return _pwl(points)


def read_plan(trip_zero, trip_full):
    """(code, split) of each read: a warm-up, then codes 0, +15 and -15 with both data."""
    trip_minus = 2 * trip_zero - trip_full
    return [(0, SPLIT_V), (0, -SPLIT_V), (0, SPLIT_V),
            (15, trip_full - SPLIT_V), (15, trip_full + SPLIT_V),
            (-15, trip_minus - SPLIT_V), (-15, trip_minus + SPLIT_V)]


def _min(a, b):
    return f"(({a}) + ({b}) - abs(({a}) - ({b}))) / 2"


def reads(sizes, condition, plan, name=None):
    """SAE to DOUT, with the SAE buffer, the core and the output chain apart, for each read after the
    first; the reset of X, Y, TP, TQ and the tail; and the VDDV dip while sensing and in the reset.

    Every read must toggle DOUT, so a wrong decision leaves a measure without a crossing and
    stops the run.
    """
    vdd = condition.vdd
    half = vdd / 2
    bl = [vdd + split / 2 for _, split in plan]
    blb = [vdd - split / 2 for _, split in plan]
    codes = [code_levels(code, vdd) for code, _ in plan]
    sources = {
        "sae": f"pulse(0 {_fmt(vdd)} {SAE_AT:.4g} {EDGE:.3g} {EDGE:.3g} {SAE_HIGH:.4g} {PERIOD:.4g})",
        "pd": "0", "pre_b": _fmt(vdd), "sel0": _fmt(vdd), "sel1": "0", "sel2": "0", "sel3": "0", "cal": "0",
        "ts": _steps([sign for sign, _ in codes]),
    }
    for bit in range(4):
        sources[f"tm{bit}"] = _steps([bits[bit] for _, bits in codes])
    extra = [f"vbl bl_source 0 {_steps(bl)}", f"vblb blb_source 0 {_steps(blb)}"]
    body = _column_bench(sizes, condition, sources, extra)

    x, y, tp, tq = "v(xdut.xsa.x)", "v(xdut.xsa.y)", "v(xdut.tp)", "v(xdut.tq)"
    tail, vddv, saei = "v(xdut.xsa.tail)", "v(xdut.vddv)", "v(xdut.xsa.saei)"
    # The run ends as the next read would fire, so the last read has its whole reset too.
    stop = len(plan) * PERIOD + SAE_AT - 0.01e-9
    control = [f"save v(sae) v(dout) {saei} {x} {y} {tp} {tq} {tail} {vddv}",
               f"tran 5p {stop:.5g} 0 20p",
               f"let low_xy = {_min(x, y)}",
               f"let low_all = {_min(_min(x, y), _min(tp, tq))}",
               f"let reset_gap = low_all - {vddv} + {_fmt(SETTLE * vdd)}"]
    keys = []
    for index in range(1, len(plan)):
        start = index * PERIOD
        rise, fall = start + SAE_AT, start + SAE_AT + SAE_HIGH
        following = min(rise + PERIOD, stop)
        tag = f"r{index}"
        control += [f"meas tran sae_{tag} when v(sae)={_fmt(half)} rise=1 td={start:.5g}",
                    f"meas tran saei_{tag} when {saei}={_fmt(half)} rise=1 td={start:.5g}",
                    f"meas tran core_{tag} when low_xy={_fmt(half)} fall=1 td={start:.5g}",
                    f"meas tran dout_{tag} when v(dout)={_fmt(half)} cross=1 td={start:.5g}",
                    f"meas tran off_{tag} when v(sae)={_fmt(half)} fall=1 td={rise:.5g}",
                    f"meas tran reset_{tag} when reset_gap=0 rise=1 td={fall:.5g}",
                    f"meas tran quiet_{tag} find {vddv} at={rise - 0.05e-9:.5g}",
                    f"meas tran vmin_{tag} min {vddv} from={rise:.5g} to={min(following, fall + 2e-9):.5g}",
                    f"meas tran tailend_{tag} find {tail} at={following - 0.05e-9:.5g}",
                    f"let tail_gap_{tag} = {tail} - tailend_{tag} + {_fmt(SETTLE * vdd)}",
                    f"meas tran tail_{tag} when tail_gap_{tag}=0 rise=1 td={fall:.5g}"]
        control += spice.echo(f"buffer_{tag}", f"saei_{tag} - sae_{tag}")
        control += spice.echo(f"core_{tag}", f"core_{tag} - saei_{tag}")
        control += spice.echo(f"output_{tag}", f"dout_{tag} - core_{tag}")
        control += spice.echo(f"delay_{tag}", f"dout_{tag} - sae_{tag}")
        control += spice.echo(f"reset_{tag}", f"reset_{tag} - off_{tag}")
        control += spice.echo(f"tail_{tag}", f"tail_{tag} - off_{tag}")
        control += spice.echo(f"dip_{tag}", f"quiet_{tag} - vmin_{tag}")
        keys += [f"{kind}_{tag}" for kind in ("buffer", "core", "output", "delay", "reset", "tail", "dip")]
    return spice.Deck(name or f"reads_{condition.name}", body, control, keys)


def small_input(sizes, condition, trip_zero, input_v=1e-4, name=None):
    """SAE to DOUT for a split of +-0.1 mV about the trip point at code 0, in the column.

    The trip comes from trip() at the same condition. A read at -50 mV from the trip sets DOUT,
    and each small read must toggle it; one that has not moved DOUT by the end of its read
    gives a delay of a whole period, a miss rather than a broken run.
    """
    vdd = condition.vdd
    half = vdd / 2
    splits = [trip_zero - SPLIT_V, trip_zero + input_v, trip_zero - input_v]
    sources = {
        "sae": f"pulse(0 {_fmt(vdd)} {SAE_AT:.4g} {EDGE:.3g} {EDGE:.3g} {SAE_HIGH:.4g} {PERIOD:.4g})",
        "pd": "0", "pre_b": _fmt(vdd), "sel0": _fmt(vdd), "sel1": "0", "sel2": "0", "sel3": "0", "cal": "0",
        "ts": "0", "tm0": "0", "tm1": "0", "tm2": "0", "tm3": "0",
    }
    extra = [f"vbl bl_source 0 {_steps([vdd + split / 2 for split in splits])}",
             f"vblb blb_source 0 {_steps([vdd - split / 2 for split in splits])}"]
    body = _column_bench(sizes, condition, sources, extra)
    control = ["save v(sae) v(dout)", f"tran 5p {len(splits) * PERIOD:.4g} 0 20p"]
    keys = []
    for label, index in (("above", 1), ("below", 2)):
        start = index * PERIOD
        control += [f"meas tran sae_{label} when v(sae)={_fmt(half)} rise=1 td={start:.5g}",
                    f"let dout_{label} = {start + PERIOD:.5g}",
                    f"meas tran dout_{label} when v(dout)={_fmt(half)} cross=1 td={start:.5g}"]
        control += spice.echo(f"delay_{label}", f"dout_{label} - sae_{label}")
        keys.append(f"delay_{label}")
    return spice.Deck(name or f"small_{condition.name}", body, control, keys,
                      may_fail=["dout_above", "dout_below"])


# read energy of the column, four reads cycling SEL

ENERGY_READS = 4


def energy(sizes, condition, code, cell_level, name=None):
    """Energy per read from VDD, VDD_AO and the control sources, after one settling read.

    Each bitline has a cell of a minimum access nfet and a data nfet whose gate level sets
    the cell current. Pairs 0 and 2 store a 1 on BLB, pairs 1 and 3 on BL, so DOUT toggles
    every read. Also printed: the energy through the header (VDDV), and the split at SAE of the
    selected pair.
    """
    vdd = condition.vdd
    half = vdd / 2
    count = ENERGY_READS + 1
    sign, bits = code_levels(code, vdd)
    sel = {}
    for pair in range(4):
        sel[f"sel{pair}"] = (f"pulse(0 {_fmt(vdd)} {pair * PERIOD + 0.1e-9:.4g} {EDGE:.3g} {EDGE:.3g} "
                             f"{PERIOD - EDGE:.4g} {4 * PERIOD:.4g})")
    sources = {
        "sae": f"pulse(0 {_fmt(vdd)} {SAE_AT:.4g} {EDGE:.3g} {EDGE:.3g} {SAE_HIGH:.4g} {PERIOD:.4g})",
        "pre_b": f"pulse(0 {_fmt(vdd)} 1.8n {EDGE:.3g} {EDGE:.3g} 2.95n {PERIOD:.4g})",
        "pd": "0", "cal": "0", "ts": _fmt(sign),
        **{f"tm{bit}": _fmt(level) for bit, level in enumerate(bits)}, **sel,
    }
    lines = [kit.model_header(condition), netlist.column(sizes),
             f"vsup vdd_source 0 {_fmt(vdd)}", "rsup vdd_source vdd 1",
             f"vsao vao_source 0 {_fmt(vdd)}", "rsao vao_source vdd_ao 1",
             f"vone one 0 {_fmt(cell_level)}", "vzero zero 0 0",
             f"vwl wl_source 0 pulse(0 {_fmt(vdd)} 1.8n {EDGE:.3g} {EDGE:.3g} 0.75n {PERIOD:.4g})",
             f"rwl wl_source wl {SOURCE_OHM['word_line']}"]
    for pair in range(4):
        stored_on_blb = pair % 2 == 0
        for line, data in ((f"bl{pair}", "zero" if stored_on_blb else "one"),
                           (f"blb{pair}", "one" if stored_on_blb else "zero")):
            lines += [f"xa_{line} {line} wl m_{line} 0 {kit.NFET} w=0.42 l=0.15 {kit.junction(0.42)}",
                      f"xd_{line} m_{line} {data} 0 0 {kit.NFET} w=0.42 l=0.15 {kit.junction(0.42)}",
                      f"c{line} {line} 0 {BITLINE_FF}f"]
    control_ohm = SOURCE_OHM["control"]
    names = []
    for node, source in sources.items():
        lines += [f"v{node} {node}_source 0 {source}", f"r{node} {node}_source {node} {control_ohm}"]
        names.append(node)
    lines += ["xdut vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3",
              "+ cal ts tm0 tm1 tm2 tm3 dout column", "cdout dout 0 10f"]
    header = f"@m.xdut.xgate.xhdr.m{kit.PFET}[id]"
    start, stop = PERIOD, count * PERIOD
    inputs = " + ".join(f"-v({node}_source) * i(v{node})" for node in names)
    control = [f"save v(vdd_source) v(vao_source) i(vsup) i(vsao) v(dout) v(sae) v(xdut.vddv) {header} "
               + " ".join(f"v({node}_source) i(v{node})" for node in names)
               + " " + " ".join(f"v(bl{pair}) v(blb{pair})" for pair in range(4)),
               f"tran 10p {stop:.4g} 0 20p",
               "let p_vdd = -v(vdd_source) * i(vsup)",
               "let p_ao = -v(vao_source) * i(vsao)",
               f"let p_in = {inputs}",
               f"let p_vddv = v(xdut.vddv) * abs({header})",
               f"meas tran e_vdd integ p_vdd from={start:.4g} to={stop:.4g}",
               f"meas tran e_ao integ p_ao from={start:.4g} to={stop:.4g}",
               f"meas tran e_in integ p_in from={start:.4g} to={stop:.4g}",
               f"meas tran e_vddv integ p_vddv from={start:.4g} to={stop:.4g}"]
    control += spice.echo("energy_fj", f"(e_vdd + e_ao + e_in) / {ENERGY_READS} * 1e15")
    control += spice.echo("vddv_fj", f"e_vddv / {ENERGY_READS} * 1e15")
    control += spice.echo("ao_fj", f"e_ao / {ENERGY_READS} * 1e15")
    keys = ["energy_fj", "vddv_fj", "ao_fj"]
    splits = []
    control.append("let wrong = 0")
    for index in range(1, count):
        pair = index % 4
        rise = index * PERIOD + SAE_AT
        control += [f"let pair_split_{index} = v(bl{pair}) - v(blb{pair})",
                    f"meas tran split_{index} find pair_split_{index} at={rise:.5g}",
                    f"let dout_{index} = -1",
                    f"meas tran dout_{index} when v(dout)={_fmt(half)} cross=1 td={index * PERIOD:.5g}",
                    f"if dout_{index} < 0", "  let wrong = wrong + 1", "end"]
        splits.append(f"abs(split_{index})")
    control += spice.echo("split_mv", f"({' + '.join(splits)}) / {ENERGY_READS} * 1000")
    control += spice.echo("wrong", "wrong")
    keys += ["split_mv", "wrong"]
    label = f"m{abs(code)}" if code < 0 else f"{code}"
    return spice.Deck(name or f"energy_{condition.name}_{label}", "\n".join(lines), control, keys,
                      may_fail=[f"dout_{index}" for index in range(1, count)])


# power gate

def wake(sizes, condition, name=None):
    """PD falls at 0.2 ns with VDDV empty; time from PD's edge until VDDV is within 2 %."""
    vdd = condition.vdd
    sources = {"pd": _pwl([(0, vdd), (0.2e-9, vdd), (0.2e-9 + EDGE, 0)]), "pre_b": _fmt(vdd),
               "sae": "0", "sel0": _fmt(vdd), "sel1": "0", "sel2": "0", "sel3": "0", "cal": "0",
               "ts": "0", "tm0": "0", "tm1": "0", "tm2": "0", "tm3": "0"}
    extra = [f"vbl bl_source 0 {_fmt(vdd)}", f"vblb blb_source 0 {_fmt(vdd)}", ".ic v(xdut.vddv)=0"]
    body = _column_bench(sizes, condition, sources, extra)
    control = ["save v(pd) v(xdut.vddv)", "tran 5p 4n 0 20p",
               f"meas tran released when v(pd)={_fmt(vdd / 2)} fall=1",
               f"meas tran start_level find v(xdut.vddv) at=0.2n",
               f"meas tran settled when v(xdut.vddv)={_fmt((1 - SETTLE) * vdd)} rise=1"]
    control += spice.echo("wake_ns", "(settled - released) * 1e9")
    control += spice.echo("vddv_at_release", "start_level")
    return spice.Deck(name or f"wake_{condition.name}", body, control, ["wake_ns", "vddv_at_release"])


def _power_gate(sizes, condition, pd, load):
    vdd = _fmt(condition.vdd)
    text = netlist.blocks(sizes, ("power_gate",))["power_gate"]
    return "\n".join([kit.model_header(condition), text, f"vvdd vdd 0 {vdd}", f"vvao vdd_ao 0 {vdd}",
                      f"vpd pd 0 {pd}", *load,
                      "xgate vdd vdd_ao vddv 0 pd pdh pdbh power_gate"])


def droop(sizes, condition, current_ua, name=None):
    """VDDV below VDD with the header on and the column's average read current drawn."""
    body = _power_gate(sizes, condition, "0", [f"iload vddv 0 {current_ua:.6g}u"])
    control = ["op"] + spice.echo("droop_mv", f"({_fmt(condition.vdd)} - v(vddv)) * 1000")
    return spice.Deck(name or f"droop_{condition.name}", body, control, ["droop_mv"])


def leakage(sizes, condition=kit.LEAKAGE, always_on=(1.62, 1.98), name=None):
    """Current from VDD into the power gate in power-down with VDDV held at 0 V, the worse of the
    always-on supply's two ends."""
    vdd = condition.vdd
    body = _power_gate(sizes, condition, "{ao}", ["vvddv vddv 0 0"]).replace(
        f"vvao vdd_ao 0 {_fmt(vdd)}", "vvao vdd_ao 0 {ao}")
    body = f".param ao={_fmt(always_on[0])}\n" + body
    control = []
    keys = []
    for index, level in enumerate(always_on):
        control += [f"alter vvao dc = {_fmt(level)}", f"alter vpd dc = {_fmt(level)}", "op"]
        control += spice.echo(f"leak_na_{index}", "abs(i(vvdd)) * 1e9")
        control += spice.echo(f"header_na_{index}", "abs(i(vvddv)) * 1e9")
        keys += [f"leak_na_{index}", f"header_na_{index}"]
    return spice.Deck(name or f"leak_{condition.name}", body, control, keys)
