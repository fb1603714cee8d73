#!/usr/bin/env python3
"""Draws the column's core, sa_latch and trim_array, with sizes read from the block files."""

import argparse
import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
PITCH = 4.8                 # four bitline pairs of the kit's 1.2 um cell

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44), "m1": (68, 20),
          "m1_label": (68, 5), "via": (68, 44), "m2": (69, 20), "m2_label": (69, 5),
          "nsdm": (93, 44), "psdm": (94, 20)}

# design rules that set the geometry below (um)
SD = 0.29                   # contacted source or drain: cut 0.17 and 0.06 to each gate
STEP = 0.08                 # extra region length where the diffusion steps between gate widths
CUT = 0.17
ENDCAP = 0.13
DIFF_SPACE = 0.27
TAP_HALF = 0.205            # tap 0.41 tall, so a 0.17 cut has 0.12 above and below
GRID = 0.005
STRAP = 0.2                 # met1 straps at the cell's edges join the rails of each supply


TEST_LABELS = False


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


# sizes

def devices(block):
    """{instance: (nets, w, l)} of a block file, continuation lines joined."""
    path = ROOT / "design" / f"{block}.spice"
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    found, lines = {}, []
    for line in path.read_text().splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "sky130_fd_pr__" not in line:
            continue
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        found[words[0]] = (words[1:5], float(params["w"]), float(params["l"]))
    if not found:
        raise LayoutError(f"{path} holds no devices")
    return found


# drawing

class Canvas:
    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 < GRID / 2 or y2 - y1 < GRID / 2:
            raise LayoutError(f"empty {layer} box at ({x1}, {y1})")
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def square(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x, y1, y2, pitch=0.34):
        """A column of cuts centred on x, inside y1..y2; returns the span they cover."""
        count = max(1, int((y2 - y1 - CUT) / pitch + 1e-6) + 1)
        span = (count - 1) * pitch + CUT
        start = snap((y1 + y2 - span) / 2)
        for index in range(count):
            self.box(layer, x - CUT / 2, start + index * pitch, x + CUT / 2, start + index * pitch + CUT)
        return start, start + span

    def mcon(self, x, y):
        """li to met1"""
        self.square("mcon", x, y)
        self.box("m1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def via(self, x, y):
        """met1 to met2"""
        self.square("via", x, y, 0.15)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def wire(self, layer, x1, y1, x2, y2, width, end=None):
        """A straight wire of the given width between two points on one axis; `end` is how far
        it runs past each point (half its width unless given)."""
        half = width / 2
        end = half if end is None else end
        if abs(y1 - y2) < GRID / 2:
            self.box(layer, min(x1, x2) - end, y1 - half, max(x1, x2) + end, y1 + half)
        elif abs(x1 - x2) < GRID / 2:
            self.box(layer, x1 - half, min(y1, y2) - end, x1 + half, max(y1, y2) + end)
        else:
            raise LayoutError("wires run along one axis")

    def poly_pad(self, x, y):
        self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.square("licon", x, y)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def strip(c, x0, y0, width, items, implant=None, down=False):
    """A diffusion from x0 with contacted regions and gates, items = [net, (length, gate), net, ...];
    a gate may carry its own width as (length, gate, width), and a region is as tall as its
    taller neighbour. The diffusion hangs from y0 when `down`, else stands on it.
    Returns the x centres of regions and gates and the end."""
    x0 = snap(x0)

    def span(height):
        return (y0 - height, y0) if down else (y0, y0 + height)

    gate_widths = [item[2] if isinstance(item, tuple) and len(item) > 2 else width
                   for item in items if isinstance(item, tuple)]
    regions, gates, x, index = [], [], x0, 0
    for position, item in enumerate(items):
        if isinstance(item, tuple):
            low, high = span(gate_widths[index])
            gates.append(x + item[0] / 2)
            c.box("poly", x, low - ENDCAP, x + item[0], high + ENDCAP)
            c.box("diff", x, low, x + item[0], high)
            x += item[0]
            index += 1
        else:
            left = gate_widths[index - 1] if index > 0 else None
            right = gate_widths[index] if index < len(gate_widths) else None
            height = max(value for value in (left, right) if value is not None)
            low, high = span(height)
            start = x
            # Next to a narrower gate the region keeps that gate's width for STEP, so that the
            # gate's end cap stays clear of the wider diffusion.
            if left is not None and left < height:
                narrow_low, narrow_high = span(left)
                c.box("diff", x, narrow_low, x + STEP, narrow_high)
                start = x + STEP
            c.box("diff", start, low, start + SD, high)
            end = start + SD
            if right is not None and right < height:
                narrow_low, narrow_high = span(right)
                c.box("diff", end, narrow_low, end + STEP, narrow_high)
                end += STEP
            centre = start + SD / 2
            regions.append(centre)
            first, last = c.cuts("licon", centre, low + 0.04, high - 0.04)
            c.box("li", centre - CUT / 2, first - 0.08, centre + CUT / 2, last + 0.08)
            x = end
    if implant:
        low, high = span(max(gate_widths))
        c.box(implant, x0 - 0.125, low - 0.125, x + 0.125, high + 0.125)
    return regions, gates, x


class Row:
    """Logic gates between a VSS rail and a supply rail, the supply above unless flipped.
    Distances are measured from the VSS rail's centre line."""

    def __init__(self, canvas, y0, n_max, p_max, flip=False, x0=0.0, x1=PITCH, levels=2):
        self.c, self.y0, self.flip, self.x0, self.x1 = canvas, y0, flip, x0, x1
        self.n_low = TAP_HALF + DIFF_SPACE
        self.n_max, self.p_max = n_max, p_max
        n_top = self.n_low + n_max
        self.route = n_top + 0.36
        self.pad_a = self.route
        self.pad_b = self.route + 0.47
        self.pad_c = self.pad_b + 0.55
        self.nwell = n_top + 0.34
        self.p_low = (self.pad_c if levels == 3 else self.pad_b) + 0.35
        self.rail = self.p_low + p_max + DIFF_SPACE + TAP_HALF

    def y(self, value):
        return self.y0 - value if self.flip else self.y0 + value

    def box(self, layer, x1, y1, x2, y2):
        self.c.box(layer, x1, self.y(y1), x2, self.y(y2))

    def strip(self, x0, low, width, items):
        """strip() with y measured from the rail, flipped with the row"""
        return strip(self.c, x0, self.y(low), width, items, down=self.flip)

    def gate_poly(self, x, length, low, high):
        self.box("poly", x - length / 2, low, x + length / 2, high)

    def pad(self, x, level):
        self.c.poly_pad(x, self.y(level))

    def gate_pad(self, gate_x, length, low, pad_x, level):
        """A gate's poly from `low` to a pad at `level`, the pad off to the side by a solid bridge."""
        self.gate_poly(gate_x, length, low, level)
        self.box("poly", min(gate_x - length / 2, pad_x - 0.135), level - 0.165,
                 max(gate_x + length / 2, pad_x + 0.135), level + 0.165)
        self.pad(pad_x, level)

    def inverter(self, x0, wn, wp, length, p_length=None, level="b", mirror=False):
        """An inverter, its input contacted at pad level 'a' or 'b'; mirror puts the output left."""
        p_length = p_length or length
        wide = max(length, p_length)
        n_x0 = x0 + (wide - length) / 2
        p_x0 = x0 + (wide - p_length) / 2
        items = ["s", (length, "a"), "d"]
        rn, gn, _ = self.strip(n_x0, self.n_low, wn, items[::-1] if mirror else items)
        rp, _, _ = self.strip(p_x0, self.p_low, wp, (["s", (p_length, "a"), "d"])[::-1] if mirror else
                              ["s", (p_length, "a"), "d"])
        self.gate_poly(gn[0], min(length, p_length), self.n_low + wn, self.p_low)
        source, drain = (rn[1], rn[0]) if mirror else (rn[0], rn[1])
        p_source = rp[1] if mirror else rp[0]
        shift = max(0.06, 0.34 - min(length, p_length) / 2 - SD / 2)
        pad_x = gn[0] + (shift if mirror else -shift)
        pad_y = self.pad_a if level == "a" else self.pad_b
        self.pad(pad_x, pad_y)
        self.box("li", source - 0.085, 0, source + 0.085, self.n_low + 0.3)
        self.box("li", p_source - 0.085, self.p_low + wp - 0.3, p_source + 0.085, self.rail)
        self.box("li", drain - 0.085, self.n_low + 0.1, drain + 0.085, self.p_low + wp - 0.1)
        return {"a": (pad_x, self.y(pad_y)), "y": drain, "end": x0 + 2 * SD + wide}

    def nand2(self, x0, wn, wp, length, mirror=False):
        """Series nfets (b at VSS, a at the output) and parallel pfets; mirror flips it in x."""
        n_items = ["s", (length, "b"), "m", (length, "a"), "d"]
        p_items = ["s", (length, "b"), "d", (length, "a"), "s"]
        if mirror:
            n_items, p_items = n_items[::-1], p_items[::-1]
        rn, gn, x_end = self.strip(x0, self.n_low, wn, n_items)
        rp, _, _ = self.strip(x0, self.p_low, wp, p_items)
        for x in gn:
            self.gate_poly(x, length, self.n_low + wn, self.p_low)
        ground, out = (rn[2], rn[0]) if mirror else (rn[0], rn[2])
        gate_b, gate_a = (gn[1], gn[0]) if mirror else (gn[0], gn[1])
        outward = 1 if mirror else -1
        self.pad(gate_b + 0.06 * outward, self.pad_a)
        self.pad(gate_a - 0.06 * outward, self.pad_b)
        self.box("li", ground - 0.085, 0, ground + 0.085, self.n_low + 0.3)
        for x in (rp[0], rp[2]):
            self.box("li", x - 0.085, self.p_low + wp - 0.3, x + 0.085, self.rail)
        self.box("li", out - 0.085, self.n_low + 0.1, out + 0.085, self.route + 0.085)
        self.box("li", min(rp[1], out) - 0.085, self.route - 0.085, max(rp[1], out) + 0.085, self.route + 0.085)
        self.box("li", rp[1] - 0.085, self.route - 0.085, rp[1] + 0.085, self.p_low + wp - 0.1)
        return {"b": (gate_b + 0.06 * outward, self.y(self.pad_a)), "a": (gate_a - 0.06 * outward, self.y(self.pad_b)),
                "y": (rp[1], self.y(self.route)), "end": x_end}

    def rails(self, supply):
        """Taps and met1 rails over the row's width; returns the rails' y."""
        c = self.c
        for centre, implant in ((0.0, "psdm"), (self.rail, "nsdm")):
            self.box("tap", self.x0, centre - TAP_HALF, self.x1, centre + TAP_HALF)
            self.box(implant, self.x0 - 0.125, centre - TAP_HALF - 0.125, self.x1 + 0.125, centre + TAP_HALF + 0.125)
            self.box("li", self.x0, centre - 0.17, self.x1, centre + 0.17)
            if implant == "psdm":
                self.box("m1", self.x0, centre - 0.24, self.x1 - STRAP - 0.14, centre + 0.24)
            else:
                self.box("m1", self.x0 + STRAP + 0.14, centre - 0.24, self.x1, centre + 0.24)
            metal = (self.x0, self.x1 - STRAP - 0.14) if implant == "psdm" else (self.x0 + STRAP + 0.14, self.x1)
            x = self.x0 + 0.12
            while x + CUT + 0.12 <= self.x1 + 1e-6:
                c.box("licon", x, self.y(centre) - 0.085, x + CUT, self.y(centre) + 0.085)
                if metal[0] + 0.06 <= x and x + CUT + 0.06 <= metal[1]:
                    c.box("mcon", x, self.y(centre) - 0.085, x + CUT, self.y(centre) + 0.085)
                x += 0.36
        self.box("nwell", self.x0 - 0.18, self.nwell, self.x1 + 0.18, self.rail + TAP_HALF + 0.18)
        self.box("nsdm", self.x0 - 0.125, self.n_low - 0.125, self.x1 + 0.125, self.n_low + self.n_max + 0.125)
        self.box("psdm", self.x0 - 0.125, self.p_low - 0.125, self.x1 + 0.125, self.p_low + self.p_max + 0.125)
        return self.y(0.0), self.y(self.rail)


# trim_array

TRIM_LEFT, TRIM_INVERTER, TRIM_RIGHT = 0.2, 1.96, 3.11     # gate origins in each logic row
SPINE = 1.70                                               # TP gate line; TQ mirrors it
TRIM_LINES = 0.49                                          # first met2 line of the drive nets
M2_PITCH = 0.34


def trim_array(layout):
    parts = devices("trim_array")
    c = Canvas(layout, "trim_array")

    def size(name):
        return parts[name][1], parts[name][2]

    # an inverter row for the sign and CAL, then one row a bit, flipped in turn so that
    # neighbours share a rail and VSS ends the stack under the weights
    rows, y0 = [], 0.0
    widths = [(max(size("xtsn")[0], size("xcaln")[0]), max(size("xtsp")[0], size("xcalp")[0]))]
    widths += [(size(f"xdp{bit}na")[0], size(f"xdp{bit}pa")[0]) for bit in range(4)]
    for index, (wn, wp) in enumerate(widths):
        row = Row(c, 0.0, wn, wp, flip=index % 2 == 0)
        if index == 0:
            y0 = row.rail
        elif row.flip:
            y0 += rows[-1].rail + row.rail
        row.y0 = y0
        rows.append(row)
    inverters, rows = rows[0], rows[1:]

    # met2 lines: drive nets at the edges, sign nets in the middle
    line = {}
    for bit in range(4):
        line[f"dp{bit}"] = TRIM_LINES + (3 - bit) * M2_PITCH
        line[f"dq{bit}"] = PITCH - line[f"dp{bit}"]
    line["calb_p"] = TRIM_LINES + 4 * M2_PITCH
    line["calb_q"] = PITCH - line["calb_p"]
    line["tsb"], line["TS"] = PITCH / 2 - 0.21, PITCH / 2 + 0.21

    top = rows[-1].y0

    # sign and CAL inverters
    inverters.rails("VDD_AO")
    sign = inverters.inverter(TRIM_LEFT + 0.6, size("xtsn")[0], size("xtsp")[0], size("xtsn")[1])
    cal = inverters.inverter(TRIM_RIGHT + 0.4, size("xcaln")[0], size("xcalp")[0], size("xcaln")[1])
    x, y = sign["a"]
    c.mcon(x, y)
    c.wire("m1", x, y, line["TS"], y, 0.32)
    c.via(line["TS"], y)
    low = y
    x = sign["y"]
    level = inverters.y(inverters.n_low + 0.2)
    c.mcon(x, level)
    c.wire("m1", x, level, line["tsb"], level, 0.32)
    c.via(line["tsb"], level)
    x, y = cal["a"]
    c.mcon(x, y)
    c.box("m1", x - 0.115, y - 0.145, x + 0.115, y + 0.3)
    c.label("m1_label", x, y, "CAL")
    x = cal["y"]
    level = inverters.y(inverters.p_low + 0.25)
    c.mcon(x, level)
    c.wire("m1", line["calb_p"], level, max(line["calb_q"], x), level, 0.32)
    for net in ("calb_p", "calb_q"):
        c.via(line[net], level)
        c.wire("m2", line[net], level, line[net], top + 0.5, 0.14)
    for net in ("tsb", "TS"):
        c.wire("m2", line[net], min(low, level) - 0.2, line[net], top - 0.3, 0.14)
    c.label("m2_label", line["TS"], top - 0.4, "TS")

    for bit, row in enumerate(rows):
        wn, logic_l = size(f"xdp{bit}na")
        wp, _ = size(f"xdp{bit}pa")
        left = row.nand2(TRIM_LEFT, wn, wp, logic_l)
        right = row.nand2(TRIM_RIGHT, wn, wp, logic_l, mirror=True)
        row.rails("VDD_AO")
        out_level = row.y(row.p_low + 0.25)
        for pin, net in ((left, f"dp{bit}"), (right, f"dq{bit}")):
            x, _ = pin["y"]
            c.mcon(x, out_level)
            c.wire("m1", x, out_level, line[net], out_level, 0.32, end=0.13)
            c.via(line[net], out_level)
            c.wire("m2", line[net], out_level, line[net], top + 0.5, 0.14)
        # magnitude bit across the row on met1
        (xa, ya), (xb, _) = left["a"], right["a"]
        c.mcon(xa, ya)
        c.mcon(xb, ya)
        c.wire("m1", xa, ya, xb, ya, 0.23)
        c.label("m1_label", (xa + xb) / 2, ya, f"TM{bit}")
        # sign inputs from their met2 lines
        for pin, net in ((left, "tsb"), (right, "TS")):
            x, y = pin["b"]
            c.mcon(x, y)
            c.wire("m1", x, y, line[net], y, 0.32, end=0.13)
            c.via(line[net], y)

    ground, supply = rows[-1].y0, 0.0
    c.label("m1_label", 0.5, ground, "VSS")
    c.label("m1_label", 0.5, supply, "VDD_AO")

    # weights on two gate lines, TQ's mirroring TP's about the column's axis
    weights = {"TP": [], "TQ": []}
    for name, (nets, width, length) in parts.items():
        if nets[1] in weights:
            weights[nets[1]].append((name, nets[0], width, length))
    base = ground + TAP_HALF + DIFF_SPACE + 0.4
    for gate, side in (("TP", "p"), ("TQ", "q")):
        spine = SPINE if gate == "TP" else PITCH - SPINE
        y = base
        # bits in order, the half unit last, at the same heights on both sides
        for name, net, width, length in sorted(weights[gate], key=lambda item: (item[1] == "calb", item[0])):
            drive = "calb_" + side if net == "calb" else net
            left = snap(spine - length / 2)
            regions, _, _ = strip(c, left - SD, y, width, [net, (length, gate), net])
            # the gate widens from one weight to the next with no notch
            c.box("poly", left, y - DIFF_SPACE / 2, left + length, y + width + DIFF_SPACE / 2 + GRID)
            level = y + width / 2
            for x in regions:
                c.mcon(x, level)
            c.wire("m1", min(regions[0], line[drive]), level, max(regions[1], line[drive]), level, 0.32)
            c.via(line[drive], level)
            c.wire("m2", line[drive], level, line[drive], ground, 0.14)
            y += width + DIFF_SPACE
        c.box("nsdm", spine - 0.9, base - 0.125, spine + 0.9, y - DIFF_SPACE + 0.125)
        # one gate line through every weight, contacted above the last
        c.box("poly", spine - 0.075, base - ENDCAP, spine + 0.075, y + 0.45)
        c.poly_pad(spine, y + 0.45)
        c.mcon(spine, y + 0.45)
        c.box("m1", spine - 0.115, y + 0.45 - 0.145, spine + 0.115, y + 0.85)
        c.label("m1_label", spine, y + 0.7, gate)
    c.box("m1", 0, supply - 0.24, STRAP, ground + 0.24)
    c.box("m1", PITCH - STRAP, supply - 0.24, PITCH, rows[-2].y0 + rows[-2].rail + 0.24)
    return c, rows, line


# sa_latch

def sa_latch(layout):
    parts = devices("sa_latch")
    c = Canvas(layout, "sa_latch")

    def w(name):
        return parts[name][1]

    def l(name):
        return parts[name][2]

    # set, reset and power-down clear: one nfet strip on a VSS rail at the bottom edge
    items = ["a", (l("xsetn"), "xd"), "VSS", (l("xrstn"), "yd"), "b"]
    strip_low = TAP_HALF + DIFF_SPACE
    strip_top = strip_low + w("xsetn")
    clear_x = 0.5
    rs, gs, clear_end = strip(c, clear_x, strip_low, w("xsetn"), items, "nsdm")
    clear_rs, clear_gs, _ = strip(c, clear_end + DIFF_SPACE, strip_low, w("xpdn"), ["b", (l("xpdn"), "PD"), "VSS"], "nsdm")
    c.box("nsdm", clear_x, strip_low - 0.125, clear_end + DIFF_SPACE, strip_top + 0.125)
    rs, gs = rs + clear_rs, gs + clear_gs
    pad_level = strip_top + 0.36
    clear_pads = [gs[0] - 0.15, gs[1] + 0.1, gs[2] + 0.15]
    for xg, px in zip(gs, clear_pads):
        c.box("poly", xg - 0.075, strip_top, xg + 0.075, pad_level)
        c.box("poly", min(xg - 0.075, px - 0.135), pad_level - 0.165, max(xg + 0.075, px + 0.135), pad_level + 0.165)
        c.poly_pad(px, pad_level)
    c.box("npc", clear_pads[0] - 0.185, pad_level - 0.185, clear_pads[2] + 0.185, pad_level + 0.185)
    for index in (1, 4):
        c.box("li", rs[index] - 0.085, 0, rs[index] + 0.085, strip_low + 0.3)
    c.box("tap", 0, -TAP_HALF, PITCH, TAP_HALF)
    c.box("psdm", -0.125, -TAP_HALF - 0.125, PITCH + 0.125, TAP_HALF + 0.125)
    c.box("li", 0, -0.17, PITCH, 0.17)
    c.box("m1", 0, -0.24, PITCH - STRAP - 0.14, 0.24)
    x = 0.12
    while x + CUT + 0.12 <= PITCH:
        c.box("licon", x, -0.085, x + CUT, 0.085)
        if x + CUT + 0.06 <= PITCH - STRAP - 0.14:
            c.box("mcon", x, -0.085, x + CUT, 0.085)
        x += 0.36

    # output latch and DOUT driver on VDD_AO, flipped so that VDD_AO faces the clear strip
    out = Row(c, 0.0, max(w("xdn"), w("xlan")), max(w("xdp"), w("xlap")), flip=True)
    supply = pad_level + 0.55
    out.y0 = supply + out.rail
    # core supply row above it, sharing its VSS rail
    buffers = Row(c, out.y0, max(w("xsb2n"), w("xixn")), max(w("xsb2p"), w("xixp")))

    x = 0.4
    keep_a = out.inverter(x, w("xlan"), w("xlap"), l("xlan"), l("xlap"), level="b")
    keep_b = out.inverter(keep_a["end"] + DIFF_SPACE, w("xlbn"), w("xlbp"), l("xlbn"), l("xlbp"), level="a")
    driver = out.inverter(keep_b["end"] + DIFF_SPACE, w("xdn"), w("xdp"), l("xdn"), l("xdp"), level="a")
    out.rails("VDD_AO")

    # a and b on met1 across the row, and on met2 down to the clear strip
    level_a, level_b = out.y(out.pad_a), out.y(out.pad_b)
    middle = strip_low + w("xsetn") / 2
    line = {"a": rs[0], "xd": rs[0] + 0.355, "yd": rs[0] + 1.055, "b": rs[3]}
    a_pins = [keep_a["y"], keep_b["a"][0], driver["a"][0]]
    for x in a_pins:
        c.mcon(x, level_a)
    c.wire("m1", min(a_pins + [line["a"]]), level_a, max(a_pins + [line["a"]]), level_a, 0.32, end=0.115)
    b_pins = [keep_a["a"][0], keep_b["y"]]
    for x in b_pins:
        c.mcon(x, level_b)
    c.wire("m1", min(b_pins + [line["b"]]), level_b, max(b_pins + [line["b"]]), level_b, 0.32, end=0.115)
    for index in (0, 2, 3):
        c.mcon(rs[index], middle)
    c.wire("m1", rs[2], middle, line["b"], middle, 0.32, end=0.115)
    for net, level in (("a", level_a), ("b", level_b)):
        c.via(line[net], middle)
        c.via(line[net], level)
        c.wire("m2", line[net], middle, line[net], level, 0.14)
    dout_y = out.y(out.n_low + 0.3)
    c.mcon(driver["y"], dout_y)
    c.box("m1", driver["y"] - 0.115, dout_y - 0.145, driver["y"] + 0.115, dout_y + 0.3)
    c.label("m1_label", driver["y"], dout_y, "DOUT")
    c.mcon(clear_pads[2], pad_level)
    c.box("m1", clear_pads[2] - 0.115, pad_level - 0.145, clear_pads[2] + 0.3, pad_level + 0.145)
    c.label("m1_label", clear_pads[2], pad_level, "PD")
    for net, px in (("xd", clear_pads[0]), ("yd", clear_pads[1])):
        c.mcon(px, pad_level)
        c.wire("m1", px, pad_level, line[net], pad_level, 0.32, end=0.13)
        c.via(line[net], pad_level)

    # SAE buffer and the detectors on VDDV
    x_detector, y_detector = 0.3, 1.3
    detect_x = buffers.inverter(x_detector, w("xixn"), w("xixp"), l("xixn"), l("xixp"))
    detect_y = buffers.inverter(y_detector, w("xiyn"), w("xiyp"), l("xiyn"), l("xiyp"), mirror=True)
    first = buffers.inverter(2.3, w("xsb1n"), w("xsb1p"), l("xsb1n"), l("xsb1p"))
    second = buffers.inverter(3.3, w("xsb2n"), w("xsb2p"), l("xsb2n"), l("xsb2p"), level="a")
    buffers.rails("VDDV")
    up_a, up_b = buffers.y(buffers.pad_a), buffers.y(buffers.pad_b)
    top = buffers.y(buffers.rail)
    for net, pin in (("xd", detect_x["y"]), ("yd", detect_y["y"])):
        c.mcon(pin, up_a)
        c.wire("m1", pin, up_a, line[net], up_a, 0.32, end=0.13)
        c.via(line[net], up_a)
        c.wire("m2", line[net], pad_level, line[net], up_a, 0.14)
    line["X"], line["Y"], line["saei"] = detect_x["a"][0], 2.1, second["y"]
    c.mcon(*detect_x["a"])
    c.via(*detect_x["a"])
    c.wire("m2", line["X"], detect_x["a"][1], line["X"], top + 1.0, 0.14)
    x, y = detect_y["a"]
    c.mcon(x, y)
    c.wire("m1", x, y, line["Y"], y, 0.32, end=0.13)
    c.via(line["Y"], y)
    c.wire("m2", line["Y"], y, line["Y"], top + 1.0, 0.14)
    x, y = first["a"]
    c.mcon(x, y)
    c.box("m1", x - 0.115, y - 0.145, x + 0.115, y + 0.3)
    c.label("m1_label", x, y, "SAE")
    c.mcon(first["y"], up_a)
    c.mcon(second["a"][0], up_a)
    c.wire("m1", first["y"], up_a, second["a"][0], up_a, 0.32, end=0.115)
    c.mcon(second["y"], up_b)
    c.via(second["y"], up_b)
    c.wire("m2", line["saei"], up_b, line["saei"], top + 1.0, 0.14)
    c.label("m1_label", 0.5, top, "VDDV")

    # reset and cross-coupled pfets on one strip in the VDDV well, mirrored about the axis
    width_r, length_r = w("xrp"), l("xrp")
    width_c, length_c = w("xcpp"), l("xcpp")
    saei_level = top + 0.54
    cross_level = saei_level + 0.47
    base = cross_level + 0.35
    items = ["TP", (length_r, "saei"), "VDDV", (length_r, "saei"), "X", (length_c, "Y", width_c), "VDDV",
             (length_c, "X", width_c), "Y", (length_r, "saei"), "VDDV", (length_r, "saei"), "TQ"]
    length = 7 * SD + 2 * STEP + 4 * length_r + 2 * length_c
    rp_, gp, _ = strip(c, PITCH / 2 - length / 2, base, width_r, items, "psdm")
    upper = base + max(width_r, width_c)
    for index in (1, 3, 5):
        c.box("li", rp_[index] - 0.085, top, rp_[index] + 0.085, base + 0.3)
    y_pad, x_pad = gp[2] - 0.1, gp[3] + 0.1
    for xg, px in ((gp[2], y_pad), (gp[3], x_pad)):
        c.box("poly", xg - length_c / 2, cross_level, xg + length_c / 2, base)
        c.box("poly", min(xg - length_c / 2, px - 0.135), cross_level - 0.165, max(xg + length_c / 2, px + 0.135),
              cross_level + 0.165)
        c.poly_pad(px, cross_level)
    saei_pads = (gp[0] - 0.3, gp[5] + 0.3)
    for (first, second), px in (((gp[0], gp[1]), saei_pads[0]), ((gp[4], gp[5]), saei_pads[1])):
        for xg in (first, second):
            c.box("poly", xg - length_r / 2, saei_level, xg + length_r / 2, base)
        c.box("poly", min(first - length_r / 2, px - 0.135), saei_level - 0.165,
              max(second + length_r / 2, px + 0.135), saei_level + 0.165)
        c.poly_pad(px, saei_level)
    c.box("npc", saei_pads[0] - 0.185, saei_level - 0.185, saei_pads[1] + 0.185, cross_level + 0.185)
    # gate connections below the strip
    for px in saei_pads:
        c.mcon(px, saei_level)
    c.wire("m1", saei_pads[0], saei_level, saei_pads[1], saei_level, 0.32, end=0.115)
    c.via(line["saei"], saei_level)
    c.wire("m2", line["saei"], saei_level, line["saei"], top, 0.14)
    c.mcon(y_pad, cross_level)
    c.wire("m1", y_pad, cross_level, line["Y"], cross_level, 0.32, end=0.13)
    c.via(line["Y"], cross_level)
    line["X_jump"] = x_pad
    c.mcon(x_pad, cross_level)
    c.via(x_pad, cross_level)
    # nets between the pfet strip and the cross nfets, one met1 level each
    level = {"TQ": upper + 0.36}
    level["TP"] = level["TQ"] + 0.47
    level["X"] = level["TP"] + 0.47
    level["Y"] = level["X"] + 0.47
    for index, net in ((2, "X"), (4, "Y"), (0, "TP"), (6, "TQ")):
        c.box("li", rp_[index] - 0.085, base + 0.1, rp_[index] + 0.085, level[net] + 0.085)
        c.mcon(rp_[index], level[net])
    c.box("nwell", -0.18, top - 0.5, PITCH + 0.18, upper + 0.18)

    # cross-coupled nfets, A B B A: xcnp split at the ends, xcnn sharing TQ in the middle
    width_n, length_n = w("xcnp") / 2, l("xcnp")
    base_n = level["Y"] + 0.5
    single = 2 * SD + length_n
    double = 3 * SD + 2 * length_n
    x0 = PITCH / 2 - (2 * single + double + 2 * DIFF_SPACE) / 2
    r1, g1, _ = strip(c, x0, base_n, width_n, ["X", (length_n, "Y"), "TP"])
    r2, g2, _ = strip(c, x0 + single + DIFF_SPACE, base_n, width_n, ["Y", (length_n, "X"), "TQ", (length_n, "X"), "Y"])
    r3, g3, _ = strip(c, x0 + single + double + 2 * DIFF_SPACE, base_n, width_n, ["TP", (length_n, "Y"), "X"])
    c.box("nsdm", x0 - 0.125, base_n - 0.125, x0 + 2 * single + double + 2 * DIFF_SPACE + 0.125, base_n + width_n + 0.125)
    top_n = base_n + width_n
    # the stubs of r2[2] and rp_[4] overlap, so they share one cut
    for x, net in ((r1[0], "X"), (r3[1], "X"), (r2[0], "Y"), (r2[2], "Y"), (r2[1], "TQ"), (r1[1], "TP"), (r3[0], "TP")):
        c.box("li", x - 0.085, level[net] - 0.085, x + 0.085, base_n + 0.1)
        if net == "Y" and abs(x - rp_[4]) < 0.17:
            continue
        if net == "TP" and abs(x - rp_[0]) < 0.36:
            # too close for a second cut: joined on li to the reset drain's cut
            c.box("li", rp_[0], level[net] - 0.085, x, level[net] + 0.085)
            continue
        c.mcon(x, level[net])
    if TEST_LABELS:
        print({key: round(value, 3) for key, value in level.items()}, "pads", g1[0] + 0.1, g3[0] - 0.1, "regions", r1, r2, r3)
    # A gates to Y, B gates to X
    # Both regions of an end island run down past the Y level, so its gate is contacted above
    # the strip and reaches the Y level on met2.
    a_level = top_n + 0.35
    a_pads = (g1[0] - 0.1, g3[0] + 0.1)
    for xg, px in zip((g1[0], g3[0]), a_pads):
        c.box("poly", xg - length_n / 2, top_n, xg + length_n / 2, a_level)
        c.box("poly", min(xg - length_n / 2, px - 0.135), a_level - 0.165, max(xg + length_n / 2, px + 0.135),
              a_level + 0.165)
        c.poly_pad(px, a_level)
        c.mcon(px, a_level)
        c.via(px, a_level)
        c.via(px, level["Y"])
        c.wire("m2", px, level["Y"], px, a_level, 0.14)
    b_pad = rp_[2]
    for xg in g2:
        c.box("poly", xg - length_n / 2, level["X"], xg + length_n / 2, base_n)
    c.box("poly", min(g2[0] - length_n / 2, b_pad - 0.135), level["X"] - 0.165, g2[1] + length_n / 2, level["X"] + 0.165)
    c.poly_pad(b_pad, level["X"])
    c.box("npc", b_pad - 0.185, level["X"] - 0.185, b_pad + 0.185, level["X"] + 0.185)
    line["TP"], line["TQ"] = 1.4, PITCH - 1.4
    pins = {"X": [line["X"], rp_[2], x_pad, r1[0], r3[1]], "Y": [line["Y"], rp_[4], r2[0], *a_pads],
            "TP": [rp_[0], r1[1], r3[0], line["TP"]], "TQ": [rp_[6], r2[1], line["TQ"]]}
    for net, xs in pins.items():
        c.wire("m1", min(xs), level[net], max(xs), level[net], 0.32, end=0.13)
    for net in ("X", "Y", "TP", "TQ"):
        c.via(line[net], level[net])
    c.wire("m2", line["X"], top, line["X"], level["X"], 0.14)
    c.wire("m2", x_pad, cross_level, x_pad, level["X"], 0.14)
    c.via(x_pad, level["X"])
    c.wire("m2", line["Y"], top, line["Y"], level["Y"], 0.14)

    # input pair, A B B A on one strip with shared sources: TP at the ends, TQ in the middle
    width_i, length_i = w("xinp") / 2, l("xinp")
    far = top_n + 0.6
    near = far + 0.6
    base_i = near + 0.4
    length = 5 * SD + 4 * length_i
    x0 = PITCH / 2 - length / 2
    ri, gi, x_end = strip(c, x0, base_i, width_i, ["TP", (length_i, "INP"), "tail", (length_i, "INN"), "TQ",
                                                   (length_i, "INN"), "tail", (length_i, "INP"), "TP"], "nsdm")
    top_i = base_i + width_i
    # dummy gates on field at the ends, at the gates' pitch
    for x in (x0 - SD - length_i, x_end + SD):
        c.box("poly", x, base_i - ENDCAP, x + length_i, top_i + ENDCAP)
    # the inner gates (INN) end on a bar near the strip, the outer ones (INP) on one further out
    for xg in gi[1:3]:
        c.box("poly", xg - length_i / 2, near, xg + length_i / 2, base_i)
    c.box("poly", gi[1] - length_i / 2, near - 0.165, gi[2] + length_i / 2, near + 0.165)
    for xg in (gi[0], gi[3]):
        c.box("poly", xg - length_i / 2, far, xg + length_i / 2, base_i)
    c.box("poly", gi[0] - length_i / 2, far - 0.165, gi[3] + length_i / 2, far + 0.165)
    for level_pad, net in ((near, "INN"), (far, "INP")):
        c.poly_pad(PITCH / 2, level_pad)
        c.mcon(PITCH / 2, level_pad)
        c.box("m1", PITCH / 2 - 0.115, level_pad - 0.145, PITCH / 2 + 0.3, level_pad + 0.145)
        c.label("m1_label", PITCH / 2, level_pad, net)
    c.box("npc", PITCH / 2 - 0.185, far - 0.185, PITCH / 2 + 0.185, near + 0.185)

    # drains and sources above the pair
    above = {"TQ": top_i + 0.36}
    above["TP"] = above["TQ"] + 0.47
    above["tail"] = above["TP"] + 0.47
    for index, net in enumerate(["TP", "tail", "TQ", "tail", "TP"]):
        c.box("li", ri[index] - 0.085, top_i - 0.1, ri[index] + 0.085, above[net] + 0.085)
        c.mcon(ri[index], above[net])

    # tail, two fingers between VSS regions, gate from the saei line
    width_t, length_t = w("xtail") / 2, l("xtail")
    base_t = above["tail"] + 0.36 + 0.47
    gate_level = above["tail"] + 0.47
    length = 3 * SD + 2 * length_t
    rt, gt, _ = strip(c, PITCH / 2 - length / 2, base_t, width_t, ["VSS", (length_t, "saei"), "tail", (length_t, "saei"), "VSS"], "nsdm")
    top_t = base_t + width_t
    for xg in gt:
        c.box("poly", xg - length_t / 2, gate_level, xg + length_t / 2, base_t)
    # saei steps out past the cross nfets' gate jumper on its way up to the tail
    tail_gate = PITCH - 0.5
    c.box("poly", gt[0] - length_t / 2, gate_level - 0.165, tail_gate + 0.135, gate_level + 0.165)
    c.poly_pad(tail_gate, gate_level)
    c.mcon(tail_gate, gate_level)
    c.via(tail_gate, gate_level)
    c.wire("m1", line["saei"], saei_level, tail_gate, saei_level, 0.32, end=0.13)
    c.via(tail_gate, saei_level)
    c.wire("m2", tail_gate, saei_level, tail_gate, gate_level, 0.14)
    c.box("li", rt[1] - 0.085, above["tail"] - 0.085, rt[1] + 0.085, base_t + 0.1)
    c.mcon(rt[1], above["tail"])
    rail = top_t + DIFF_SPACE + TAP_HALF
    for index in (0, 2):
        c.box("li", rt[index] - 0.085, top_t - 0.1, rt[index] + 0.085, rail)

    bars = {"tail": [ri[1], ri[3], rt[1]], "TP": [ri[0], ri[4], line["TP"]], "TQ": [ri[2], line["TQ"]]}
    for net, xs in bars.items():
        c.wire("m1", min(xs), above[net], max(xs), above[net], 0.32, end=0.13)
    for net in ("TP", "TQ"):
        c.via(line[net], above[net])
        c.wire("m2", line[net], level[net], line[net], above[net], 0.14)
        c.label("m2_label", line[net], above[net], net)

    # VSS rail at the top, strapped on met2 to the VSS rail below the buffers
    c.box("tap", 0, rail - TAP_HALF, PITCH, rail + TAP_HALF)
    c.box("psdm", -0.125, rail - TAP_HALF - 0.125, PITCH + 0.125, rail + TAP_HALF + 0.125)
    c.box("li", 0, rail - 0.17, PITCH, rail + 0.17)
    c.box("m1", 0, rail - 0.24, PITCH, rail + 0.24)
    x = 0.12
    while x + CUT + 0.12 <= PITCH:
        c.box("licon", x, rail - 0.085, x + CUT, rail + 0.085)
        c.box("mcon", x, rail - 0.085, x + CUT, rail + 0.085)
        x += 0.36
    strap = 0.2
    for y in (out.y0, rail):
        c.via(strap, y)
    c.wire("m2", strap, out.y0, strap, rail, 0.14)
    c.label("m1_label", 0.5, supply, "VDD_AO")
    c.label("m1_label", 0.5, 0.0, "VSS")
    c.box("m1", 0, 0 - 0.24, STRAP, out.y0 + 0.24)
    return c, line, top



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/core.py")
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name, draw in (("trim_array", trim_array), ("sa_latch", sa_latch)):
            layout = db.Layout()
            layout.dbu = 0.001
            draw(layout)
            layout.write(str(out / f"{name}.gds"))
    except LayoutError as error:
        print(f"layout failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
