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

    def mcon(self, x, y, flat=False):
        """li to met1; a flat pad fits inside a horizontal bar"""
        self.square("mcon", x, y)
        wide, tall = (0.145, 0.115) if flat else (0.115, 0.145)
        self.box("m1", x - wide, y - tall, x + wide, y + tall)

    def via(self, x, y, flat=False):
        """met1 to met2"""
        self.square("via", x, y, 0.15)
        wide, tall = (0.16, 0.13) if flat else (0.13, 0.16)
        self.box("m1", x - wide, y - tall, x + wide, y + tall)
        self.box("m2", x - wide, y - tall, x + wide, y + tall)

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
        if level == "b" and p_length > length:
            # a pad this near the longer pfet gate's end cap is joined to it, leaving no notch
            self.box("poly", pad_x - 0.135, pad_y, pad_x + 0.135, self.p_low - ENDCAP)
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
SPINE = 1.70                                               # TP gate line at most; TQ mirrors it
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
    longest = max(length for nets, width, length in parts.values() if nets[1] in weights)
    left_spine = snap(min(SPINE, PITCH / 2 - DIFF_SPACE / 2 - SD - longest / 2))
    for gate, side in (("TP", "p"), ("TQ", "q")):
        spine = left_spine if gate == "TP" else PITCH - left_spine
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
        # the two implants merge at the axis once they would come nearer than their spacing
        reach = max(0.9, longest / 2 + SD + 0.125)
        to_axis = abs(PITCH / 2 - spine)
        inner = to_axis if to_axis - reach < 0.19 else reach
        c.box("nsdm", spine - (reach if gate == "TP" else inner), base - 0.125,
              spine + (inner if gate == "TP" else reach), y - DIFF_SPACE + 0.125)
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

MIN_FINGER = 0.42
FINGER = 1.0                # tallest finger before a device is split into rows
PAIR_FINGER = 3.0           # the same for the input pair
PAD_CLEAR = 0.4             # poly pad centre to a diffusion whose region may sit above it
SIDE = 0.4                  # TP's met2 line beside the cross nfets; TQ's mirrors it


def rows_for(widths, most):
    """Rows that keep every finger within `most` without taking one under MIN_FINGER."""
    count = max(1, math.ceil(max(widths) / most - 1e-6))
    while count > 1 and min(widths) / count < MIN_FINGER - 1e-6:
        count -= 1
    return count


def strip_length(items):
    """The length that strip() gives items whose gates all carry their widths."""
    widths = [item[2] for item in items if isinstance(item, tuple)]
    total, index = 0.0, 0
    for item in items:
        if isinstance(item, tuple):
            total += item[0]
            index += 1
            continue
        near = widths[max(index - 1, 0):index + 1]
        height = max(near)
        total += SD + STEP * sum(1 for value in near if value < height)
    return total


def stack(c, x0, y0, items, rows, implant=None):
    """strip() repeated in rows upward from y0, each gate's width shared among the rows; the
    rows' regions are joined on li and their gates on poly. Returns regions, gates, end, top."""
    split = [(item[0], item[1], snap(item[2] / rows)) if isinstance(item, tuple) else item for item in items]
    gates_only = [item for item in split if isinstance(item, tuple)]
    height = max(item[2] for item in gates_only)
    pitch = height + DIFF_SPACE
    for row in range(rows):
        regions, gates, end = strip(c, x0, y0 + row * pitch, height, split)
    top = y0 + (rows - 1) * pitch + height
    if rows > 1:
        for x in regions:
            c.box("li", x - 0.085, y0 + 0.1, x + 0.085, top - 0.1)
        for x, item in zip(gates, gates_only):
            c.box("poly", x - item[0] / 2, y0, x + item[0] / 2, top)
    if implant:
        c.box(implant, x0 - 0.125, y0 - 0.125, end + 0.125, top + 0.125)
    return regions, gates, end, top


def sa_latch(layout):
    parts = devices("sa_latch")
    c = Canvas(layout, "sa_latch")
    middle = PITCH / 2

    def w(name):
        return parts[name][1]

    def l(name):
        return parts[name][2]

    def half(name):
        if w(name) < 2 * MIN_FINGER - 1e-6:
            raise LayoutError(f"{name} is {w(name)} um wide, too narrow for two fingers of {MIN_FINGER} um")
        return w(name) / 2

    def fits(what, left, margin):
        """a row centred on the axis must leave `margin` to the cell's edges"""
        if left < margin - 1e-6:
            raise LayoutError(f"the {what} is {PITCH - 2 * left:.2f} um wide and leaves less than {margin} um "
                              f"to the edges of the {PITCH} um column")

    def gate_pad(xg, length, edge, level, px):
        """poly from a gate's end at `edge` to a contacted pad at (px, level)"""
        c.box("poly", xg - length / 2, edge, xg + length / 2, level)
        c.box("poly", min(xg - length / 2, px - 0.135), level - 0.165, max(xg + length / 2, px + 0.135), level + 0.165)
        c.poly_pad(px, level)

    def bar(xs, y):
        c.wire("m1", min(xs), y, max(xs), y, 0.26, end=0.16)

    placed = {}

    def riser(x, y1, y2):
        """li from a region at y1 to a contact at y2; one too near a contact on the same level
        is joined to it on li instead"""
        c.box("li", x - 0.085, min(y1, y2) - 0.085, x + 0.085, max(y1, y2) + 0.085)
        level = placed.setdefault(round(y2, 3), [])
        near = [value for value in level if abs(value - x) < 0.36]
        if near:
            c.box("li", min(x, near[0]) - 0.085, y2 - 0.085, max(x, near[0]) + 0.085, y2 + 0.085)
            return
        c.mcon(x, y2, flat=True)
        level.append(x)

    # hold row with the run latch, its clear and the PD inverter at the bottom edge, and the output
    # latch with the DOUT driver flipped onto their VDD_AO rail
    hold = Row(c, 0.0, max(w("xrbn"), w("xran"), w("xpdbn"), w("xrclr")), max(w("xrbp"), w("xrap"), w("xpdbp")))
    out = Row(c, 0.0, max(w("xdn"), w("xlan"), w("xlbn")), max(w("xdp"), w("xlap"), w("xlbp")), flip=True)
    out.y0 = hold.rail + out.rail
    keep_b = out.inverter(0.6, w("xlbn"), w("xlbp"), l("xlbn"), l("xlbp"), level="a", mirror=True)
    keep_a = out.inverter(keep_b["end"] + DIFF_SPACE, w("xlan"), w("xlap"), l("xlan"), l("xlap"), level="b")
    driver = out.inverter(keep_a["end"] + DIFF_SPACE, w("xdn"), w("xdp"), l("xdn"), l("xdp"), level="a")
    out.rails("VDD_AO")
    level_a, level_b = out.y(out.pad_a), out.y(out.pad_b)
    dout_y = out.y(out.n_low + 0.3)
    c.mcon(driver["y"], dout_y, flat=True)
    c.box("m1", driver["y"] - 0.115, dout_y - 0.3, driver["y"] + 0.115, dout_y + 0.145)
    c.label("m1_label", driver["y"], dout_y, "DOUT")

    # run latch set, and the set, reset and power-down clear of the output latch, on one strip
    # above the latch's VSS rail
    low = out.y0 + TAP_HALF + DIFF_SPACE
    items = ["run_b", (l("xrset"), "sl", w("xrset")), "rsm", (l("xrsen"), "pdb", w("xrsen")), "VSS",
             (l("xpdn"), "PD", w("xpdn")), "b", (l("xrstn"), "yd", w("xrstn")), "VSS",
             (l("xsetn"), "xd", w("xsetn")), "a"]
    x0 = middle - strip_length(items[:8]) - SD / 2
    if x0 < 0.4:
        raise LayoutError(f"the clear strip starts {x0:.2f} um from the column's edge, under the VSS strap")
    rs, gs, _, high = stack(c, x0, low, items, 1, "nsdm")
    # The gates are too close for a pad beside each. The sl gate is contacted low, off to the
    # left over the run latch set, and the other pads clear the end of its poly.
    set_level = low + max(w("xrset"), w("xrsen")) + 0.3
    pad_level = max(high + PAD_CLEAR, set_level + 0.54)
    pads = {"sl": gs[0] - 0.29, "pdb": gs[1] - 0.09, "PD": gs[2] - 0.1, "yd": gs[3], "xd": gs[4] + 0.1}
    for xg, item, net in zip(gs, [item for item in items if isinstance(item, tuple)], pads):
        level = set_level if net == "sl" else pad_level
        gate_pad(xg, item[0], low + item[2], level, pads[net])
        # pdb's contact stands upright, so that its met1 clears PD's via
        c.mcon(pads[net], level, flat=net != "pdb")
    c.box("npc", pads["sl"] - 0.185, set_level - 0.185, pads["sl"] + 0.185, set_level + 0.185)
    c.box("npc", pads["pdb"] - 0.185, pad_level - 0.185, pads["xd"] + 0.185, pad_level + 0.185)
    for index in (2, 4):
        c.box("li", rs[index] - 0.085, out.y0, rs[index] + 0.085, low + 0.3)
    c.label("m1_label", pads["PD"], pad_level, "PD")

    # a and b from the clear strip down to the latch, on met2 across the VSS rail
    a_pins = [keep_a["y"], keep_b["a"][0], driver["a"][0], rs[5]]
    b_pins = [keep_b["y"], keep_a["a"][0], rs[3]]
    for x in a_pins[:3]:
        c.mcon(x, level_a, flat=True)
    for x in b_pins[:2]:
        c.mcon(x, level_b, flat=True)
    bar(a_pins, level_a)
    bar(b_pins, level_b)
    drop = low + 0.25
    for x, level in ((rs[5], level_a), (rs[3], level_b)):
        c.mcon(x, drop, flat=True)
        c.via(x, drop, flat=True)
        c.via(x, level, flat=True)
        c.wire("m2", x, level, x, drop, 0.14)

    # run_b, pdb and PD drop to the hold row on met2 through the output row, PD's line left of
    # its pad to clear b's via
    pd_line = rs[3] - 0.41
    c.mcon(rs[0], drop, flat=True)
    c.via(rs[0], drop, flat=True)
    c.via(pads["pdb"], pad_level)
    c.via(pd_line, pad_level)
    c.box("m1", pd_line, pad_level - 0.13, pads["PD"], pad_level + 0.13)

    # run latch, PD inverter and run clear
    wide = max(l("xrbn"), l("xrbp"))
    hold_b = hold.inverter(rs[0] - SD / 2 - (wide - l("xrbn")) / 2, w("xrbn"), w("xrbp"), l("xrbn"), l("xrbp"),
                           level="a", mirror=True)
    hold_a = hold.inverter(hold_b["end"] + DIFF_SPACE, w("xran"), w("xrap"), l("xran"), l("xrap"), level="b")
    pd_inverter = hold.inverter(hold_a["end"] + DIFF_SPACE, w("xpdbn"), w("xpdbp"), l("xpdbn"), l("xpdbp"), level="b")
    clear_x0 = pd_inverter["end"] + DIFF_SPACE
    rc, gc, clear_end = hold.strip(clear_x0, hold.n_low, w("xrclr"), ["VSS", (l("xrclr"), "PD"), "run"])
    if clear_end > PITCH - 0.25:
        raise LayoutError(f"the hold row ends at {clear_end:.2f} um, too near the {PITCH} um column's edge")
    hold.rails("VDD_AO")
    hold_a_level, hold_b_level = hold.y(hold.pad_a), hold.y(hold.pad_b)
    low_hold, high_hold = hold.y(hold.n_low + 0.21), hold.y(hold.p_low + 0.21)
    hold.box("li", rc[0] - 0.085, 0, rc[0] + 0.085, hold.n_low + 0.3)
    hold.box("li", rc[1] - 0.085, hold.n_low + 0.1, rc[1] + 0.085, hold.p_low + 0.3)
    clear_pad = rc[1] - 0.36
    hold.gate_pad(gc[0], l("xrclr"), hold.n_low + w("xrclr"), clear_pad, hold.pad_b)
    # cross-coupling on met1, run on the lower pad line and run_b on the upper
    for x, y in ((hold_b["a"][0], hold_a_level), (hold_a["y"], hold_a_level), (hold_b["y"], hold_b_level),
                 (hold_a["a"][0], hold_b_level)):
        c.mcon(x, y, flat=True)
    bar([hold_b["a"][0], hold_a["y"]], hold_a_level)
    bar([hold_b["y"], hold_a["a"][0]], hold_b_level)
    # run_b lands on its drain. The other lines turn at three heights so that none crosses
    # another, pdb low in the nfets, PD on the upper pad line and run high in the pfets.
    c.via(hold_b["y"], hold_b_level, flat=True)
    c.wire("m2", rs[0], hold_b_level, rs[0], drop, 0.14)
    c.mcon(pd_inverter["y"], low_hold, flat=True)
    c.via(pd_inverter["y"], low_hold, flat=True)
    c.wire("m2", pads["pdb"], low_hold, pads["pdb"], pad_level, 0.14)
    c.wire("m2", pads["pdb"], low_hold, pd_inverter["y"], low_hold, 0.14)
    for x in (pd_inverter["a"][0], clear_pad):
        c.mcon(x, hold_b_level, flat=True)
        c.via(x, hold_b_level, flat=True)
    c.wire("m2", pd_line, hold_b_level, pd_line, pad_level, 0.14)
    c.wire("m2", pd_line, hold_b_level, clear_pad, hold_b_level, 0.14)
    for x in (hold_a["y"], rc[1]):
        c.mcon(x, high_hold, flat=True)
        c.via(x, high_hold, flat=True)
    c.wire("m2", hold_a["y"], high_hold, rc[1], high_hold, 0.14)

    # first stage of the SAE buffer, a NAND of SAE and run, and the sl inverter, on VDDV under the
    # buffer row, flipped to share its VSS rail
    front = Row(c, 0.0, max(w("xsb1n"), w("xsbrn"), w("xsln")), max(w("xsb1p"), w("xsbrp"), w("xslp")), flip=True)
    front.y0 = pad_level + 0.55 + front.rail
    buffers = Row(c, 0.0, max(w("xsb2n"), w("xixn"), w("xiyn")), max(w("xsb2p"), w("xixp"), w("xiyp")))
    buffers.y0 = front.y0
    wide_y = max(l("xiyn"), l("xiyp"))
    detect_y = buffers.inverter(middle - DIFF_SPACE / 2 - 2 * SD - wide_y, w("xiyn"), w("xiyp"), l("xiyn"), l("xiyp"),
                                mirror=True)
    detect_x = buffers.inverter(middle + DIFF_SPACE / 2, w("xixn"), w("xixp"), l("xixn"), l("xixp"))
    wide = max(l("xsb2n"), l("xsb2p"))
    second = buffers.inverter(PITCH - 0.3 - 2 * SD - wide, w("xsb2n"), w("xsb2p"), l("xsb2n"), l("xsb2p"), level="a",
                              mirror=True)
    buffers.rails("VDDV")
    up_a, up_b = buffers.y(buffers.pad_a), buffers.y(buffers.pad_b)
    top = buffers.y(buffers.rail)
    c.label("m1_label", 1.0, top, "VDDV")
    c.label("m1_label", 1.0, buffers.y0, "VSS")
    c.label("m1_label", 1.0, hold.rail, "VDD_AO")

    # saeb rises on met2 beside saei's via to the second inverter's input
    saeb_line = second["y"] + 0.37
    n_items = ["VSS", (l("xsbrn"), "run", w("xsbrn")), "sbm", (l("xsb1n"), "SAE", w("xsb1n")), "saeb"]
    p_items = ["VDDV", (l("xsbrp"), "run", w("xsbrp")), "saeb", (l("xsb1p"), "SAE", w("xsb1p")), "VDDV"]
    nand_x0 = saeb_line + SD / 2 - strip_length(n_items)
    rn, gn, _ = front.strip(nand_x0, front.n_low, w("xsb1n"), n_items)
    rp, gp, nand_end = front.strip(nand_x0, front.p_low, w("xsb1p"), p_items)
    if nand_end > PITCH - 0.25:
        raise LayoutError(f"the SAE NAND ends at {nand_end:.2f} um, too near the {PITCH} um column's edge")
    # The run gates line up; the SAE pfet sits one diffusion step to the right of its nfet, so its
    # gate joins on a wider bar between the strips.
    front.gate_poly(gn[0], l("xsbrn"), front.n_low + w("xsbrn"), front.p_low)
    front.box("poly", min(gn[1], gp[1]) - l("xsb1n") / 2, front.n_low + w("xsb1n") + ENDCAP,
              max(gn[1], gp[1]) + l("xsb1p") / 2, front.p_low - ENDCAP)
    run_pad, sae_pad = gn[0] - 0.06, rp[1] + 0.34
    front.pad(run_pad, front.pad_a)
    front.pad(sae_pad, front.pad_b)
    front.box("li", rn[0] - 0.085, 0, rn[0] + 0.085, front.n_low + 0.3)
    for x in (rp[0], rp[2]):
        front.box("li", x - 0.085, front.p_low + 0.12, x + 0.085, front.rail)
    front.box("li", rn[2] - 0.085, front.n_low + 0.1, rn[2] + 0.085, front.pad_a + 0.085)
    front.box("li", rp[1] - 0.085, front.pad_a - 0.085, rn[2] + 0.085, front.pad_a + 0.085)
    front.box("li", rp[1] - 0.085, front.pad_a - 0.085, rp[1] + 0.085, front.p_low + w("xsb1p") - 0.1)
    wide = max(l("xsln"), l("xslp"))
    sl_inverter = front.inverter(pads["sl"] - SD / 2 - (wide - l("xsln")) / 2, w("xsln"), w("xslp"), l("xsln"),
                               l("xslp"), level="b", mirror=True)
    if sl_inverter["end"] + DIFF_SPACE > nand_x0:
        raise LayoutError("the sl inverter runs into the SAE NAND")
    front.rails("VDDV")
    c.box("m1", PITCH - STRAP, front.y(front.rail) - 0.24, PITCH, top + 0.24)

    # SAE across the row on met1
    front_b = front.y(front.pad_b)
    for x in (sl_inverter["a"][0], sae_pad):
        c.mcon(x, front_b, flat=True)
    bar([sl_inverter["a"][0], sae_pad], front_b)
    c.label("m1_label", sae_pad, front_b, "SAE")

    # saeb up to the second inverter, sl down to its set pad, run up from the hold row
    saeb_y = front.y(front.n_low + 0.25)
    c.mcon(saeb_line, saeb_y, flat=True)
    c.via(saeb_line, saeb_y, flat=True)
    c.wire("m2", saeb_line, saeb_y, saeb_line, up_a, 0.14)
    c.via(saeb_line, up_a, flat=True)
    c.mcon(second["a"][0], up_a, flat=True)
    sl_y = front.y(front.p_low + 0.21)
    c.mcon(sl_inverter["y"], sl_y, flat=True)
    c.via(sl_inverter["y"], sl_y)
    c.wire("m2", sl_inverter["y"], sl_y, pads["sl"], set_level, 0.14)
    c.via(pads["sl"], set_level)
    run_y = front.y(front.pad_a)
    c.mcon(run_pad, run_y, flat=True)
    c.via(run_pad, run_y, flat=True)
    c.wire("m2", run_pad, high_hold, run_pad, run_y, 0.14)

    # xd and yd leave the drains low in the row
    inside = buffers.y(buffers.n_low + 0.21)
    for detector, pad in ((detect_x, pads["xd"]), (detect_y, pads["yd"])):
        x = detector["y"]
        c.mcon(x, inside, flat=True)
        c.via(x, inside, flat=True)
        c.wire("m2", x, inside, pad, inside, 0.14)
        c.wire("m2", pad, pad_level, pad, inside, 0.14)
        c.via(pad, pad_level, flat=True)

    # reset and cross-coupled pfets on one strip in the VDDV well, mirrored about the axis
    cross_level = top + 0.6
    saei_level = cross_level + 0.54
    base = saei_level + PAD_CLEAR
    reset_l, cross_l = l("xrx"), l("xcpp")
    items = ["TP", (reset_l, "saei", w("xrp")), "VDDV", (reset_l, "saei", w("xrx")), "X",
             (cross_l, "Y", w("xcpp")), "VDDV", (cross_l, "X", w("xcpn")), "Y",
             (reset_l, "saei", w("xry")), "VDDV", (reset_l, "saei", w("xrq")), "TQ"]
    rows = rows_for([item[2] for item in items if isinstance(item, tuple)], FINGER)
    fits("pfet strip", middle - strip_length(items) / 2, 0.45)
    rp, gp, _, upper = stack(c, middle - strip_length(items) / 2, base, items, rows, "psdm")
    for index in (1, 3, 5):
        c.box("li", rp[index] - 0.085, top, rp[index] + 0.085, base + 0.3)
    # Each cross gate is contacted at least 0.34 off the axis, so that its li clears the
    # VDDV riser on the axis at the shortest lengths.
    y_pad, x_pad = min(gp[2] - 0.1, middle - 0.34), max(gp[3] + 0.1, middle + 0.34)
    line = {"X": x_pad, "Y": y_pad}
    for xg, px in ((gp[2], y_pad), (gp[3], x_pad)):
        gate_pad(xg, cross_l, base, cross_level, px)
        c.mcon(px, cross_level, flat=True)
        c.via(px, cross_level)
    saei_pads = (gp[0] - 0.3, gp[5] + 0.3)
    for (near, far), px in (((gp[1], gp[0]), saei_pads[0]), ((gp[4], gp[5]), saei_pads[1])):
        c.box("poly", near - reset_l / 2, saei_level, near + reset_l / 2, base)
        gate_pad(far, reset_l, base, saei_level, px)
        c.box("poly", min(near, far) - reset_l / 2, saei_level - 0.165, max(near, far) + reset_l / 2,
              saei_level + 0.165)
        c.mcon(px, saei_level, flat=True)
    c.box("npc", saei_pads[0] - 0.185, cross_level - 0.185, saei_pads[1] + 0.185, saei_level + 0.185)
    c.box("nwell", -0.18, top - 0.5, PITCH + 0.18, upper + 0.18)

    # saei from the buffer's drain to the axis, and up the axis past the reset gates to the tail,
    # so that it passes X and Y alike
    low_saei = up_a - 0.4
    c.mcon(second["y"], low_saei, flat=True)
    c.via(second["y"], low_saei, flat=True)
    c.wire("m2", middle, low_saei, second["y"], low_saei, 0.14)
    c.via(middle, saei_level)
    bar([saei_pads[0], saei_pads[1]], saei_level)

    # X and Y on met2 from the detectors past the cross gates to their bars
    for detector, net in ((detect_x, "X"), (detect_y, "Y")):
        x, y = detector["a"]
        c.mcon(x, y, flat=True)
        c.via(line[net], y)
        bar([x, line[net]], y)

    # Y and X bars above the strip, Y low and X high. TP and TQ leave the reset drains on
    # met2 lines at the sides and enter the gaps between the cross nfets' islands, where
    # they see X and Y alike.
    level_y = upper + ENDCAP + 0.21 + 0.165
    level_x = level_y + 0.75
    base_n = level_x + 0.5
    riser(rp[4], base + 0.1, level_y)
    width_n, length_n = half("xcnp"), l("xcnp")
    ends = [["TQ", (length_n, "X", width_n), "Y"], ["Y", (length_n, "X", width_n), "TQ"]]
    centre = ["X", (length_n, "Y", width_n), "TP", (length_n, "Y", width_n), "X"]
    start_n = middle - (2 * strip_length(ends[0]) + strip_length(centre) + 2 * DIFF_SPACE) / 2
    fits("cross nfet row", start_n, 0.4)
    gap = start_n + strip_length(ends[0]) + DIFF_SPACE / 2
    line["TP"], line["TQ"] = gap, PITCH - gap
    turn = level_x + 0.4
    for net, xr, side in (("TP", rp[0], SIDE), ("TQ", rp[6], PITCH - SIDE)):
        y = base + w("xrp") / rows / 2
        c.mcon(xr, y)
        c.via(xr, y)
        c.wire("m2", xr, y, side, y, 0.14)
        c.wire("m2", side, y, side, turn, 0.14)
        c.wire("m2", side, turn, line[net], turn, 0.14)

    # cross-coupled nfets, B A A B: xcnn in the end islands, xcnp in the middle with X at its
    # ends, so that the pfet strip's X drain rises straight into it
    rows = rows_for([width_n], FINGER)
    r1, g1, x, top_n = stack(c, start_n, base_n, ends[0], rows)
    r2, g2, x, _ = stack(c, x + DIFF_SPACE, base_n, centre, rows)
    r3, g3, x, _ = stack(c, x + DIFF_SPACE, base_n, ends[1], rows)
    c.box("nsdm", r1[0] - SD / 2 - 0.125, base_n - 0.125, x + 0.125, top_n + 0.125)
    for xr in (r2[0], r2[2]):
        riser(xr, base_n + 0.1, level_x)
    # The pfet strip's X drain steps over on li to the X region above it, clear of the Y risers.
    step = upper + 0.1
    c.box("li", rp[2] - 0.085, base + 0.1, rp[2] + 0.085, step + 0.085)
    c.box("li", min(rp[2], r2[0]) - 0.085, step - 0.085, max(rp[2], r2[0]) + 0.085, step + 0.085)
    c.box("li", r2[0] - 0.085, step - 0.085, r2[0] + 0.085, level_x)
    for xr in (r1[1], r3[0]):
        riser(xr, base_n + 0.1, level_y)
    # The gates turn just under the strip, so that no gate runs down beside a riser of the
    # other node: the B gates outward to their X pads, the A gates onto one stem at the axis.
    elbow = base_n - ENDCAP - 0.17
    b_pads = (g1[0] - 0.2, g3[0] + 0.2)
    for xg, px in zip((g1[0], g3[0]), b_pads):
        c.box("poly", min(xg - length_n / 2, px - 0.075), elbow, max(xg + length_n / 2, px + 0.075), base_n - ENDCAP)
        c.box("poly", px - 0.135, level_x, px + 0.135, elbow)
        c.poly_pad(px, level_x)
        c.mcon(px, level_x, flat=True)
    c.box("poly", g2[0] - length_n / 2, elbow, g2[1] + length_n / 2, base_n - ENDCAP)
    c.box("poly", middle - 0.075, level_y, middle + 0.075, elbow)
    c.poly_pad(middle, level_y)
    c.mcon(middle, level_y, flat=True)
    for net, level in (("X", level_x), ("Y", level_y)):
        c.via(line[net], level)
        c.wire("m2", line[net], up_b, line[net], level, 0.14)
    bar([*b_pads, r2[0], r2[2], line["X"]], level_x)
    bar([r1[1], r3[0], rp[4], line["Y"], middle], level_y)

    # TP and TQ bars between the cross nfets and the pair; the cross nfets' TQ ends rise on
    # met2, so that no li of theirs runs beside the pair's TP risers
    level_p = top_n + 0.36
    level_q = level_p + 0.6
    riser(r2[1], top_n - 0.1, level_p)
    for xr in (r1[0], r3[1]):
        y = base_n + 0.3
        c.box("li", xr - 0.085, base_n + 0.1, xr + 0.085, y + 0.085)
        c.mcon(xr, y)
        c.via(xr, y)
        c.wire("m2", xr, y, xr, level_q, 0.14)
        c.via(xr, level_q, flat=True)

    # input pair, A B B A with shared sources: TP at the ends, TQ in the middle; dummy gates on
    # field at the ends, INP contacted below and INN above
    width_i, length_i = half("xinp"), l("xinp")
    items = ["TP", (length_i, "INP", width_i), "tail", (length_i, "INN", width_i), "TQ",
             (length_i, "INN", width_i), "tail", (length_i, "INP", width_i), "TP"]
    rows = rows_for([width_i], PAIR_FINGER)
    level_outer = level_q + 0.5
    base_i = level_outer + 0.505
    x0 = middle - strip_length(items) / 2
    fits("input pair with its dummies", x0 - SD - length_i, 0.105)
    ri, gi, x_end, top_i = stack(c, x0, base_i, items, rows, "nsdm")
    for x in (x0 - SD - length_i, x_end + SD):
        c.box("poly", x, base_i - ENDCAP, x + length_i, top_i + ENDCAP)
    level_inner = top_i + 0.505
    for xg in (gi[0], gi[3]):
        c.box("poly", xg - length_i / 2, level_outer, xg + length_i / 2, base_i)
    c.box("poly", gi[0] - length_i / 2, level_outer - 0.165, gi[3] + length_i / 2, level_outer + 0.165)
    for xg in (gi[1], gi[2]):
        c.box("poly", xg - length_i / 2, top_i, xg + length_i / 2, level_inner)
    c.box("poly", gi[1] - length_i / 2, level_inner - 0.165, gi[2] + length_i / 2, level_inner + 0.165)
    for net, px, level in (("INP", ri[1], level_outer), ("INN", middle, level_inner)):
        c.poly_pad(px, level)
        c.mcon(px, level, flat=True)
        c.box("m1", px - 0.115, level - 0.145, px + 0.3, level + 0.145)
        c.label("m1_label", px, level, net)
    riser(ri[2], base_i + 0.1, level_q)
    for xr in (ri[0], ri[4]):
        riser(xr, base_i + 0.1, level_p)
    bar([r2[1], ri[0], ri[4], line["TP"]], level_p)
    bar([r1[0], r3[1], ri[2], line["TQ"]], level_q)
    for net, level in (("TP", level_p), ("TQ", level_q)):
        c.via(line[net], level, flat=True)
        c.wire("m2", line[net], turn, line[net], level, 0.14)
        c.label("m2_label", line[net], level, net)

    # tail, folded into as many fingers as the width takes, gate bar below it
    count, length_t = rows_for([w("xtail")], FINGER), l("xtail")
    while True:
        items = ["VSS"]
        for index in range(count):
            items += [(length_t, "saei", w("xtail") / count), "tail" if index % 2 == 0 else "VSS"]
        if count == 1 or strip_length(items) < PITCH - 0.6:
            break
        count -= 1
    level_tail = level_inner + 0.5
    level_gate = level_tail + 0.5
    base_t = level_gate + PAD_CLEAR
    rt, gt, _, top_t = stack(c, middle - strip_length(items) / 2, base_t, items, 1, "nsdm")
    tails = [x for x, net in zip(rt, items[::2]) if net == "tail"]
    grounds = [x for x, net in zip(rt, items[::2]) if net == "VSS"]
    for xg in gt:
        c.box("poly", xg - length_t / 2, level_gate, xg + length_t / 2, base_t)
    gate_x = min(grounds, key=lambda value: abs(value - middle))
    c.box("poly", min(gt[0] - length_t / 2, gate_x - 0.135), level_gate - 0.165,
          max(gt[-1] + length_t / 2, gate_x + 0.135), level_gate + 0.165)
    c.poly_pad(gate_x, level_gate)
    c.mcon(gate_x, level_gate, flat=True)
    c.via(middle, level_gate)
    bar([gate_x, middle], level_gate)
    c.wire("m2", middle, low_saei, middle, level_gate, 0.14)
    for xr in tails:
        riser(xr, base_t + 0.1, level_tail)
    for xr in (ri[1], ri[3]):
        riser(xr, top_i - 0.1, level_tail)
    bar([*tails, ri[1], ri[3]], level_tail)
    rail = top_t + DIFF_SPACE + TAP_HALF
    for xr in grounds:
        c.box("li", xr - 0.085, top_t - 0.1, xr + 0.085, rail)

    # VSS rail at the top, joined on a met1 strap at the left edge to the VSS rails below
    c.box("tap", 0, rail - TAP_HALF, PITCH, rail + TAP_HALF)
    c.box("psdm", -0.125, rail - TAP_HALF - 0.125, PITCH + 0.125, rail + TAP_HALF + 0.125)
    c.box("li", 0, rail - 0.17, PITCH, rail + 0.17)
    c.box("m1", 0, rail - 0.24, PITCH, rail + 0.24)
    x = 0.12
    while x + CUT + 0.12 <= PITCH:
        c.box("licon", x, rail - 0.085, x + CUT, rail + 0.085)
        c.box("mcon", x, rail - 0.085, x + CUT, rail + 0.085)
        x += 0.36
    c.box("m1", 0, -0.24, STRAP, rail + 0.24)
    return c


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
