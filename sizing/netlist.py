"""The column as the design files draw it, with the flow's sizes put in for the devices it sizes."""

import re
from pathlib import Path

from . import kit

DESIGN = Path(__file__).resolve().parent.parent / "design"
BLOCKS = ("power_gate", "precharge_eq", "column_mux", "sa_latch", "trim_array")

# trim weights, as design/trim_array.py draws them
WEIGHT_W = 0.42
WEIGHT_GRID = 0.005
WEIGHT_BITS = 4


class NetlistError(Exception):
    pass


def weight_grid(length):
    return round(round(length / WEIGHT_GRID) * WEIGHT_GRID, 3)


def weight_lengths(unit_l, short_l):
    """Drawn length of the bit 0 to 2 weights and of the two half-unit devices.

    A weight's channel charge (on less off) grows as L - SHORT_L, so bit k is one device of
    SHORT_L + 2^k (UNIT_L - SHORT_L). Bit 3 is two copies of bit 2.
    """
    lengths = [weight_grid(short_l + 2 ** bit * (unit_l - short_l)) for bit in range(3)]
    half_p = weight_grid(unit_l + (unit_l - short_l) / 2)
    return lengths, half_p, weight_grid(unit_l)


def trim_devices(unit_l, short_l):
    lengths, half_p, half_q = weight_lengths(unit_l, short_l)
    devices = {}
    for bit in range(WEIGHT_BITS):
        length = lengths[min(bit, 2)]
        names = [f"xwp{bit}", f"xwq{bit}"] if bit < 3 else ["xwp3_0", "xwq3_0", "xwp3_1", "xwq3_1"]
        for name in names:
            devices[name] = {"w": WEIGHT_W, "l": length}
    devices["xhalfp"] = {"w": WEIGHT_W, "l": half_p}
    devices["xhalfq"] = {"w": WEIGHT_W, "l": half_q}
    return devices


def read_block(name):
    path = DESIGN / f"{name}.spice"
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return path.read_text()


_SIZE = re.compile(r"\b(w|l|ad|as|pd|ps)=(\S+)")


def resize(text, devices, block="block"):
    """The block's text with each named device's w and l (and its junctions) replaced.

    Every named device must appear exactly once, so a renamed instance stops the flow.
    """
    found = {name: 0 for name in devices}
    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0] if words else ""
        if name in devices:
            found[name] += 1
            size = devices[name]
            body, dollar, comment = line.partition("$")
            values = {"w": f"{size['w']:g}", "l": f"{size['l']:g}"}
            if kit.MIM not in body:
                area = kit.DIFFUSION * size["w"]
                perimeter = 2 * (size["w"] + kit.DIFFUSION)
                values.update(ad=f"{area:.4g}", **{"as": f"{area:.4g}"}, pd=f"{perimeter:.4g}", ps=f"{perimeter:.4g}")
            if kit.MIM not in body and any(key not in re.findall(r"\b(\w+)=", body) for key in values):
                raise NetlistError(f"{block}: {name} lacks one of w, l, ad, as, pd, ps")
            body = _SIZE.sub(lambda match: f"{match[1]}={values.get(match[1], match[2])}", body)
            line = body + dollar + comment
        lines.append(line)
    wrong = [f"{name} ({count} times)" for name, count in found.items() if count != 1]
    if wrong:
        raise NetlistError(f"{block}: sized devices not found exactly once: {', '.join(wrong)}")
    return "\n".join(lines) + "\n"


def blocks(sizes, names=BLOCKS):
    """Text of each named block with the sizes put in."""
    carried = sizes.blocks()
    texts = {}
    for name in names:
        text = read_block(name)
        if name in carried:
            text = resize(text, carried[name], name)
        texts[name] = text
    return texts


def column(sizes):
    """The five blocks and design/column.spice, ready to include in a deck."""
    texts = blocks(sizes)
    return "\n".join([*texts.values(), read_block("column")])


def latch(sizes):
    """sa_latch and trim_array alone, for decks that drive the latch inputs directly."""
    return "\n".join(blocks(sizes, ("sa_latch", "trim_array")).values())


def flattened(text, name):
    """The body of one subcircuit as top-level lines, so that a deck can hold or probe its inner nodes.

    The ports keep their names as nodes of the deck, and the deck ties VSS to ground.
    """
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.I)]
    if len(starts) != 1:
        raise NetlistError(f"no single .subckt {name}")
    start = starts[0]
    while start + 1 < len(lines) and lines[start + 1].startswith("+"):
        start += 1
    ends = [i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)]
    if not ends:
        raise NetlistError(f"{name}: no .ends")
    body = lines[start + 1:ends[0]]
    if any(re.match(r"\s*\.subckt\b", line, re.I) for line in body):
        raise NetlistError(f"{name}: nested subcircuits are not flattened")
    return "\n".join(body) + "\n"


def latch_flat(sizes, probes=()):
    """sa_latch flattened (its inner nodes are deck nodes) and trim_array as a subcircuit.

    Each probe (instance, pin index) puts a source named vshift_<instance> in series with that
    pin, at 0 V unless the deck alters it.
    """
    texts = blocks(sizes, ("sa_latch", "trim_array"))
    body = flattened(texts["sa_latch"], "sa_latch")
    for instance, pin in probes:
        pattern = re.compile(rf"(?m)^({instance}\s+)((?:\S+\s+){{{pin}}})(\S+)")
        match = pattern.search(body)
        if not match:
            raise NetlistError(f"sa_latch: no {instance} to probe")
        node = match[3]
        body = pattern.sub(lambda m: f"vshift_{instance} {instance}_probe {node} 0\n"
                           f"{m[1]}{m[2]}{instance}_probe", body, count=1)
    return body + "vvss VSS 0 0\n" + texts["trim_array"]


def device_size(block, instance):
    """(w, l) of one device as the block file draws it."""
    for line in read_block(block).splitlines():
        words = line.split()
        if words and words[0] == instance:
            sizes = dict(re.findall(r"\b(w|l)=([0-9.eE+-]+)", line.split("$")[0]))
            if set(sizes) != {"w", "l"}:
                raise NetlistError(f"{block}: {instance} has no plain w and l")
            return float(sizes["w"]), float(sizes["l"])
    raise NetlistError(f"{block}: no device {instance}")
