"""Device sizes of one column, as the solver sees them and as the blocks carry them."""

from dataclasses import dataclass, fields, replace

from . import kit, netlist
from .budgets import DECAP_WIDTH, RESET_L

# name: (lower, upper) in um
BOUNDS = {
    "in_w": (kit.MIN_W, 40.0),
    "in_l": (kit.MIN_L, 2.0),
    "tail_w": (kit.MIN_W, 40.0),
    "tail_l": (kit.MIN_L, 4.0),
    "cn_w": (kit.MIN_W, 40.0),
    "cn_l": (kit.MIN_L, 2.0),
    "cp_w": (kit.MIN_W, 20.0),
    "cp_l": (kit.MIN_L, 1.0),
    "reset_w": (kit.MIN_W, 10.0),
    "unit_l": (kit.MIN_L, 0.6),
    "header_w": (kit.MIN_W, 400.0),
    "header_l": (kit.MIN_L, 1.0),
    "decap_l": (2.0, 400.0),
}


@dataclass(frozen=True)
class Sizes:
    in_w: float
    in_l: float
    tail_w: float
    tail_l: float
    cn_w: float
    cn_l: float
    cp_w: float
    cp_l: float
    reset_w: float
    unit_l: float
    header_w: float
    header_l: float
    decap_l: float
    short_l: float = 0.034   # um, fitted, not sized

    @classmethod
    def names(cls):
        return [item.name for item in fields(cls) if item.name != "short_l"]

    def vector(self):
        return [getattr(self, name) for name in self.names()]

    @classmethod
    def from_vector(cls, values, short_l=0.034):
        return cls(*[float(v) for v in values], short_l=short_l)

    def rounded(self):
        values = {}
        for name in self.names():
            low, high = BOUNDS[name]
            snap = netlist.weight_grid if name == "unit_l" else kit.on_grid
            values[name] = min(max(snap(getattr(self, name)), low), high)
        return replace(self, **values)

    def with_values(self, **values):
        return replace(self, **values)

    def moved_from(self, other):
        """Largest change of any size, relative to the size; one grid step counts as none."""
        if other is None:
            return float("inf")
        return max(0.0 if abs(a - b) < 1.5 * kit.GRID else abs(a - b) / b
                   for a, b in zip(self.vector(), other.vector()))

    def trim_devices(self):
        return netlist.trim_devices(self.unit_l, self.short_l)

    def gate_area(self):
        header = self.header_w * self.header_l
        weights = sum(size["w"] * size["l"] for size in self.trim_devices().values())
        return (2 * self.in_w * self.in_l + self.tail_w * self.tail_l + 2 * self.cn_w * self.cn_l
                + 2 * self.cp_w * self.cp_l + 4 * self.reset_w * RESET_L + weights + header)

    def blocks(self):
        def device(width, length):
            return {"w": kit.on_grid(width), "l": kit.on_grid(length)}

        latch = {
            "xtail": device(self.tail_w, self.tail_l),
            "xinp": device(self.in_w, self.in_l),
            "xinn": device(self.in_w, self.in_l),
            "xcnp": device(self.cn_w, self.cn_l),
            "xcnn": device(self.cn_w, self.cn_l),
            "xcpp": device(self.cp_w, self.cp_l),
            "xcpn": device(self.cp_w, self.cp_l),
        }
        for name in ("xrx", "xry", "xrp", "xrq"):
            latch[name] = device(self.reset_w, RESET_L)
        trim = self.trim_devices()
        gate = {"xhdr": device(self.header_w, self.header_l)}
        gate["xdecap"] = {"w": kit.on_grid(DECAP_WIDTH), "l": kit.on_grid(self.decap_l)}
        return {"sa_latch": latch, "trim_array": trim, "power_gate": gate}

    def to_json(self):
        data = {name: getattr(self, name) for name in self.names()}
        data["short_l"] = self.short_l
        return data

    @classmethod
    def from_json(cls, data):
        return cls(**data)


# The hand sizes of the block files at the start of this flow
START = Sizes(in_w=6.0, in_l=0.3, tail_w=1.0, tail_l=0.35, cn_w=2.0, cn_l=0.25, cp_w=1.0, cp_l=0.2,
              reset_w=0.42, unit_l=0.15, header_w=80.0, header_l=0.3, decap_l=55.0)
