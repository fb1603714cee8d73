"""Device sizes of one column, as the solver sees them and as the blocks carry them."""

from dataclasses import dataclass, fields, replace

from . import kit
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
    "element_w": (kit.MIN_W, 2.0),
    "element_l": (kit.MIN_L, 1.0),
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
    element_w: float
    element_l: float
    header_w: float
    header_l: float
    decap_l: float
    stacked: bool = False

    @classmethod
    def names(cls):
        return [item.name for item in fields(cls) if item.name != "stacked"]

    def vector(self):
        return [getattr(self, name) for name in self.names()]

    @classmethod
    def from_vector(cls, values, stacked):
        return cls(*[float(v) for v in values], stacked=stacked)

    def rounded(self):
        values = {}
        for name in self.names():
            low, high = BOUNDS[name]
            values[name] = min(max(kit.on_grid(getattr(self, name)), low), high)
        return replace(self, **values)

    def with_values(self, **values):
        return replace(self, **values)

    def moved_from(self, other):
        """Largest change of any size, relative to the size; one grid step counts as none."""
        if other is None or other.stacked != self.stacked:
            return float("inf")
        return max(0.0 if abs(a - b) < 1.5 * kit.GRID else abs(a - b) / b
                   for a, b in zip(self.vector(), other.vector()))

    def gate_area(self, elements):
        header = self.header_w * self.header_l * (2 if self.stacked else 1)
        return (2 * self.in_w * self.in_l + self.tail_w * self.tail_l + 2 * self.cn_w * self.cn_l
                + 2 * self.cp_w * self.cp_l + 4 * self.reset_w * RESET_L
                + elements * self.element_w * self.element_l + header)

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
        trim = {"xunit": device(self.element_w, self.element_l), "xhalf": device(self.element_w, self.element_l)}
        if self.stacked:
            gate = {"xhdr_a": device(self.header_w, self.header_l), "xhdr_b": device(self.header_w, self.header_l)}
        else:
            gate = {"xhdr": device(self.header_w, self.header_l)}
        gate["xdecap"] = {"w": kit.on_grid(DECAP_WIDTH), "l": kit.on_grid(self.decap_l)}
        return {"sa_latch": latch, "trim_array": trim, "power_gate": gate}

    def to_json(self):
        data = {name: getattr(self, name) for name in self.names()}
        data["stacked"] = self.stacked
        return data

    @classmethod
    def from_json(cls, data):
        return cls(**data)


START = Sizes(in_w=4.0, in_l=0.3, tail_w=2.0, tail_l=0.5, cn_w=2.0, cn_l=0.3, cp_w=0.42, cp_l=0.15,
              reset_w=0.84, element_w=0.42, element_l=0.15, header_w=40.0, header_l=0.2, decap_l=40.0)
