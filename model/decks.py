"""Block runs of the model: the latch and trim array of the netlist given, inner nodes reachable."""

import math
import re

from sizing import decks as sizing_decks
from sizing import netlist, spice

AC_HZ = 1e8
NOISE_FROM_HZ = 1e3
NOISE_TO_HZ = 1e11
PERIOD = 5e-9
SAE_AT = 0.6e-9
SAE_HIGH = 2.15e-9
EDGE = 50e-12
SPLIT_V = 0.05
TIMING_SPLITS = (-SPLIT_V, SPLIT_V, -SPLIT_V)
REGENERATION_SPLIT_V = 1e-3
NODES = ("tp", "tq", "x", "y")
BODY_STEP_V = 0.5
BITS = 4
MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


class DeckError(Exception):
    pass


def _fmt(value):
    return f"{value:.6g}"


# devices of the flattened latch, found by what they connect

def devices(body):
    """(name, drain, gate, source, kind, w, l) of every kit MOSFET in a flattened netlist body."""
    found = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or words[0][0] not in "xX":
            continue
        kind = next((key for key, model in MODEL.items() if words[5].lower() == model), None)
        if kind is None:
            continue
        sizes = dict(re.findall(r"\b(w|l)=([0-9.eE+-]+)", line.split("$")[0]))
        found.append((words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(), kind,
                      float(sizes.get("w", "nan")), float(sizes.get("l", "nan"))))
    return found


def fingers(body, ends, gate, kind="n"):
    """Devices of one kind with this gate and these two channel ends, in either order.

    Layout extraction splits a device into fingers and may swap drain and source, so a device of
    the block file is found by its connections rather than its name.
    """
    ends = {node.lower() for node in ends}
    found = [item for item in devices(body)
             if item[4] == kind and item[2] == gate.lower() and {item[1], item[3]} == ends]
    if not found:
        raise DeckError(f"no {kind}fet with gate {gate} between {' and '.join(sorted(ends))}")
    return found


def probe(name, kind, parameter):
    return f"@m.{name}.m{MODEL[kind]}[{parameter}]"


# the circuit

def latch_body(cells):
    """sa_latch flattened into deck lines and every subcircuit of the netlist kept as it is."""
    return netlist.flattened(cells, "sa_latch") + "vvss VSS 0 0\n" + cells


def circuit(header, cells, vdd, vdd_ao, lines):
    body = [header, latch_body(cells), *sizing_decks.column_wires(),
            f"vvddv VDDV 0 {_fmt(vdd)}", f"vao VDD_AO 0 {_fmt(vdd_ao)}", "vpd PD 0 0",
            "xtrim VDD_AO VSS ts tm0 tm1 tm2 tm3 cal TP TQ trim_array", *lines]
    return "\n".join(body)


def code_sources(vdd_ao, code=0, cal=False):
    sign, bits = sizing_decks.code_levels(code, vdd_ao)
    lines = [f"vts ts 0 {_fmt(sign)}"]
    lines += [f"vtm{bit} tm{bit} 0 {_fmt(level)}" for bit, level in enumerate(bits)]
    lines.append(f"vcal cal 0 {_fmt(vdd_ao if cal else 0)}")
    return lines


# start of integration: operating point and node capacitances

def nodes(header, cells, vdd, vdd_ao):
    """SAE high, inputs at VDD, TP, TQ, X and Y held at VDDV: the start of integration.

    The run latch is held set, because with SAE high from the start the operating point would
    pick either of its states. Gives the tail and pair bias, the pair's gm, the tail's level after
    a reset, and at AC_HZ the capacitance of TP and TQ at code 0 and with each bit alone on their
    side, of X and of the tail node. TP and TQ are measured with Y and X moving with them, as the
    far side of the cross nfet falls with its source while the latch integrates.
    """
    body = netlist.flattened(cells, "sa_latch")
    pair_p = fingers(body, ("TP", "tail"), "INP")
    pair_q = fingers(body, ("TQ", "tail"), "INN")
    tail = fingers(body, ("tail", "VSS"), "saei")
    cross_n = fingers(body, ("x", "TP"), "y")
    cross_p = fingers(body, ("x", "VDDV"), "y", "p")
    lines = [f"vsae SAE 0 {_fmt(vdd)}", f"vrun run 0 {_fmt(vdd_ao)}",
             f"vinp INP 0 {_fmt(vdd)}", f"vinn INN 0 {_fmt(vdd)}",
             *[f"vh{node} {node} 0 dc {_fmt(vdd)} ac 0" for node in NODES],
             "itail 0 tail dc 0 ac 0", *code_sources(vdd_ao)]
    text = circuit(header, cells, vdd, vdd_ao, lines)

    control = ["op"]
    keys = []

    def echo(key, expression):
        control.extend(spice.echo(key, expression))
        keys.append(key)

    echo("i_p", "-i(vhtp)")
    echo("i_q", "-i(vhtq)")
    echo("v_tail", "v(tail)")
    echo("v_saei", "v(saei)")
    echo("id_in", " + ".join(f"abs({probe(item[0], 'n', 'id')})" for item in pair_p))
    echo("gm_in", " + ".join(f"abs({probe(item[0], 'n', 'gm')})" for item in pair_p))
    echo("vth_in", probe(pair_p[0][0], "n", "vth"))
    echo("id_tail", " + ".join(f"abs({probe(item[0], 'n', 'id')})" for item in tail))
    echo("vth_tail", probe(tail[0][0], "n", "vth"))
    echo("gm_q", " + ".join(f"abs({probe(item[0], 'n', 'gm')})" for item in pair_q))
    echo("vth_cross_p", f"abs({probe(cross_p[0][0], 'p', 'vth')})")
    echo("vth_cross_n", probe(cross_n[0][0], "n", "vth"))

    omega = 2 * math.pi * AC_HZ

    def capacitance(key, sources):
        for source in sources:
            control.append(f"alter {source} acmag = 1")
        control.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
        echo(key, f"abs(imag(i({sources[0]}))) / {omega:.9g}")
        for source in sources:
            control.append(f"alter {source} acmag = 0")

    capacitance("c_x", ["vhx"])
    capacitance("c_tp", ["vhtp", "vhy"])
    capacitance("c_tq", ["vhtq", "vhx"])
    control += ["alter itail acmag = 1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    echo("c_tail", f"abs(imag(1 / v(tail))) / {omega:.9g}")
    control.append("alter itail acmag = 0")

    control += [f"alter vcal dc = {_fmt(vdd_ao)}", "op"]
    capacitance("c_tp_cal", ["vhtp", "vhy"])
    capacitance("c_tq_cal", ["vhtq", "vhx"])
    control.append("alter vcal dc = 0")

    for bit in range(BITS):
        for side, sign, pair in (("p", 0, ["vhtp", "vhy"]), ("q", vdd_ao, ["vhtq", "vhx"])):
            control += [f"alter vts dc = {_fmt(sign)}", f"alter vtm{bit} dc = {_fmt(vdd_ao)}", "op"]
            capacitance(f"c_t{side}_bit{bit}", pair)
            control += [f"alter vtm{bit} dc = 0", "alter vts dc = 0"]

    # the cross nfet's threshold with TP lower by BODY_STEP_V gives its body effect
    control += [f"alter vhtp dc = {_fmt(vdd - BODY_STEP_V)}", "op"]
    echo("vth_cross_n_low", probe(cross_n[0][0], "n", "vth"))
    control += [f"alter vhtp dc = {_fmt(vdd)}", "alter vsae dc = 0", "op"]
    echo("v_tail_reset", "v(tail)")
    return spice.Deck("nodes", text, control, keys)


# noise at the balance point

def noise(header, cells, vdd, vdd_ao):
    """The start of integration with equal inputs: the noise of the pair's current difference into
    TP and TQ, held at VDDV, referred to INP. Each held node's current is read through a CCVS of
    1 ohm, which adds no noise. The run uses the sparse solver, because KLU breaks .noise.
    """
    lines = [".options sparse", f"vsae SAE 0 {_fmt(vdd)}", f"vrun run 0 {_fmt(vdd_ao)}",
             f"vinp INP 0 dc {_fmt(vdd)} ac 1", f"vinn INN 0 {_fmt(vdd)}",
             *[f"vh{node} {node} 0 {_fmt(vdd)}" for node in NODES],
             "hp sense_p 0 vhtp 1", "hq sense_q 0 vhtq 1", *code_sources(vdd_ao)]
    text = circuit(header, cells, vdd, vdd_ao, lines)
    table = "noise.dat"
    control = ["op", *spice.echo("i_p", "-i(vhtp)"),
               f"noise v(sense_p,sense_q) vinp dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}",
               "setplot noise1", f"wrdata {table} inoise_spectrum"]
    return spice.Deck("noise", text, control, ["i_p"], tables={table: 1})


# transients of the latch alone, fired from a reset

def _steps(levels):
    points = [f"0 {_fmt(levels[0])}"]
    for index in range(1, len(levels)):
        time = index * PERIOD + 0.1e-9
        points += [f"{time:.5g} {_fmt(levels[index - 1])}", f"{time + EDGE:.5g} {_fmt(levels[index])}"]
    return "pwl(" + " ".join(points) + ")"


def _fired(header, cells, vdd, vdd_ao, splits, code=0):
    """The latch fired once a period, its inputs at VDD +- split/2 through 2 kohm into 60 fF."""
    lines = [f"vsae sae_source 0 pulse(0 {_fmt(vdd)} {SAE_AT:.4g} {EDGE:.3g} {EDGE:.3g} {SAE_HIGH:.4g} {PERIOD:.4g})",
             "rsae sae_source SAE 1k",
             f"vinp inp_source 0 {_steps([vdd + split / 2 for split in splits])}",
             f"vinn inn_source 0 {_steps([vdd - split / 2 for split in splits])}",
             "rinp inp_source INP 2k", "rinn inn_source INN 2k", "cinp INP 0 60f", "cinn INN 0 60f",
             "cdout DOUT 0 10f", *code_sources(vdd_ao, code)]
    return circuit(header, cells, vdd, vdd_ao, lines)


def timing(header, cells, vdd, vdd_ao):
    """Three reads at -50, +50 and -50 mV, code 0: the SAE buffer (SAE to saei) and the output
    chain (X or Y through VDDV/2 to DOUT) of the rising and the falling DOUT."""
    text = _fired(header, cells, vdd, vdd_ao, TIMING_SPLITS)
    half, half_ao = _fmt(vdd / 2), _fmt(vdd_ao / 2)
    control = ["save v(SAE) v(saei) v(x) v(y) v(DOUT)", f"tran 2p {len(TIMING_SPLITS) * PERIOD:.4g} 0 10p"]
    keys = []
    for index, edge in ((1, "rise"), (2, "fall")):
        start = index * PERIOD
        falling = "x" if edge == "rise" else "y"
        control += [f"meas tran sae_{edge} when v(SAE)={half} rise=1 td={start:.5g}",
                    f"meas tran saei_{edge} when v(saei)={half} rise=1 td={start:.5g}",
                    f"meas tran core_{edge} when v({falling})={half} fall=1 td={start:.5g}",
                    f"meas tran dout_{edge} when v(DOUT)={half_ao} {edge}=1 td={start:.5g}"]
        for key, expression in ((f"buffer_{edge}", f"saei_{edge} - sae_{edge}"),
                                (f"output_{edge}", f"dout_{edge} - core_{edge}")):
            control += spice.echo(key, expression)
            keys.append(key)
    return spice.Deck("timing", text, control, keys)


def regeneration(header, cells, vdd, vdd_ao, split=REGENERATION_SPLIT_V):
    """One read at a small split after one at -50 mV: X - Y written out for the growth fit."""
    text = _fired(header, cells, vdd, vdd_ao, (-SPLIT_V, split))
    table = "regeneration.dat"
    start, stop = PERIOD + SAE_AT, PERIOD + SAE_AT + SAE_HIGH
    control = ["save v(x) v(y) v(saei)", f"tran 1p {stop:.5g} {start:.5g} 2p",
               "let xy = v(x) - v(y)", f"wrdata {table} xy v(saei)"]
    control += spice.echo("sae_at", f"{start:.6g}")
    return spice.Deck("regeneration", text, control, ["sae_at"], tables={table: 2})
