"""SKY130 corners, model includes and the kit's own mismatch law."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def combined(kit="sky130A"):
    path = pdk_root() / kit / "libs.tech" / "combined"
    if not (path / "continuous" / "models_fet.spice").is_file():
        raise KitError(f"kit {kit} not found under {pdk_root()}: no {path}/continuous/models_fet.spice")
    return path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: str     # parameters_res_* and parameters_cap_*
    rescap: str     # rescap/res_*__cap_*


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "nom", "typical"),
    "ss": Corner("ss", "ss", 1.62, -40.0, "high", "high"),
    "ff": Corner("ff", "ff", 1.98, 105.0, "low", "low"),
}

TEMPERATURE_ENDS = (-40.0, 105.0)


@dataclass(frozen=True)
class Condition:
    corner: Corner
    temp: float
    supply: float = None     # V, the corner's own when None

    @property
    def vdd(self):
        return self.corner.vdd if self.supply is None else self.supply

    @property
    def name(self):
        temp = int(round(self.temp))
        name = f"{self.corner.name}_{'m' if temp < 0 else ''}{abs(temp)}"
        if self.supply is not None and abs(self.supply - self.corner.vdd) > 1e-9:
            name += f"_{self.supply:.2f}v".replace(".", "p")
        return name


def nominal(corner_name):
    corner = CORNERS[corner_name]
    return Condition(corner, corner.temp)


def all_conditions():
    """Each corner at its own temperature and at both ends of the range."""
    found = []
    for corner in CORNERS.values():
        for temp in sorted({corner.temp, *TEMPERATURE_ENDS, 25.0}):
            found.append(Condition(corner, temp))
    return found


LEAKAGE = Condition(CORNERS["ff"], 105.0)


def model_header(condition, kit="sky130A"):
    root = combined(kit)
    corner = condition.corner
    process = corner.process
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{process}.spice",
        f".include {root}/continuous/parameters_res_{corner.params}.spice",
        f".include {root}/continuous/parameters_cap_{corner.params}.spice",
        f".include {root}/continuous/models_global.spice",
        f".include {root}/continuous/models_fet.spice",
        f".include {root}/continuous/models_capacitors.spice",
        f".include {root}/corners/{process}.spice",
        f".include {root}/corners/{process}/specialized_cells.spice",
        f".include {root}/rescap/res_{corner.rescap}__cap_{corner.rescap}.spice",
        f".include {root}/rescap/res_{corner.rescap}__cap_{corner.rescap}__lin.spice",
        f".temp {condition.temp:g}",
    ]
    for line in lines[1:-1]:
        path = line.split(None, 1)[1]
        if not Path(path).is_file():
            raise KitError(f"model file missing: {path}")
    return "\n".join(lines)


# mismatch law

@dataclass(frozen=True)
class MismatchLaw:
    """sigma(Vt) of one device, as the kit's subcircuit draws it."""
    device: str
    a_vt: float                 # V um, the matching constant of models_global
    factors: tuple              # ((coefficient, kind), offset) with kind in l, w, wl
    scaled: bool                # True when the geometry factors multiply the mismatch term

    def geometry(self, w, l):
        product = 1.0
        for coefficient, kind, offset in self.factors:
            size = {"l": l, "w": w, "wl": w * l}[kind]
            product *= coefficient / size + offset
        return product

    def sigma_vt(self, w, l):
        sigma = self.a_vt / math.sqrt(w * l)
        return sigma * self.geometry(w, l) if self.scaled else sigma


_FACTOR = re.compile(r"\(\s*([0-9.eE+-]+)\s*\*\s*([0-9.eE+-]+)\s*/\s*(\(w\*l\)|l|w)\s*\+\s*([0-9.eE+-]+)\s*\)")


def _subckt_text(text, device):
    start = re.search(rf"^\.subckt\s+{device}\s", text, re.M)
    if not start:
        raise KitError(f"subckt {device} not found in models_fet.spice")
    end = text.find("\n.model", start.end())
    return text[start.start():end]


def _split_terms(expression):
    terms, depth, current = [], 0, ""
    for char in expression:
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        if char == "+" and depth == 0:
            terms.append(current)
            current = ""
        else:
            current += char
    terms.append(current)
    return [term.strip() for term in terms]


def mismatch_law(device, kit="sky130A"):
    root = combined(kit)
    fet = (root / "continuous" / "models_fet.spice").read_text()
    global_text = (root / "continuous" / "models_global.spice").read_text()
    block = _subckt_text(fet, device)
    constant = f"sw_mm_vth0_{device}"

    match = re.search(rf"^\+\s*{constant}\s*=\s*([0-9.eE+-]+)", global_text, re.M)
    if not match:
        raise KitError(f"{constant} not found in models_global.spice")
    a_vt = float(match.group(1))

    delvto = re.search(r"delvto\s*=\s*\{(.*)\}", block)
    if not delvto:
        raise KitError(f"no delvto expression in subckt {device}")
    expression = delvto.group(1).replace(" ", "")
    params = dict(re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", block))

    factors = []
    for coefficient, scale, kind, offset in _FACTOR.findall(expression):
        kind = {"(w*l)": "wl"}.get(kind, kind)
        factors.append((float(coefficient) * float(scale), kind, float(offset)))
    if sorted(kind for _, kind, _ in factors) != ["l", "w", "wl"]:
        raise KitError(f"geometry factors of {device} not understood: {expression}")

    scaled = None
    for term in _split_terms(expression):
        has_factors = bool(_FACTOR.search(term))
        names = set(re.findall(r"[A-Za-z_]\w*", term))
        direct = constant in names
        indirect = any(constant in params.get(name, "") for name in names)
        if direct and not has_factors:
            scaled = False
        elif has_factors and (direct or indirect):
            scaled = True
    if scaled is None:
        raise KitError(f"mismatch term of {device} not found in delvto: {expression}")
    if "MC_MM_SWITCH" not in block:
        raise KitError(f"subckt {device} has no MC_MM_SWITCH gate on its mismatch")
    return MismatchLaw(device, a_vt, tuple(factors), scaled)


NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

GRID = 0.01
MIN_W = 0.42
MIN_L = 0.15
DIFFUSION = 0.29     # contacted source or drain length used for ad, as, pd, ps


def on_grid(value):
    return round(round(value / GRID) * GRID, 2)


def junction(width, unit=""):
    """ad, as, pd and ps for a contacted diffusion; unit "p" gives plain SPICE units (um^2 as p, um as u)."""
    area = DIFFUSION * width
    perimeter = 2 * (width + DIFFUSION)
    area_unit, length_unit = ("p", "u") if unit == "p" else ("", "")
    return (f"ad={area:.4g}{area_unit} as={area:.4g}{area_unit} "
            f"pd={perimeter:.4g}{length_unit} ps={perimeter:.4g}{length_unit}")


def fet(name, drain, gate, source, bulk, kind, width, length):
    model = NFET if kind == "n" else PFET
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length:.6g} {junction(width)}"


def op_param(name, kind, param):
    model = NFET if kind == "n" else PFET
    return f"@m.{name}.m{model}[{param}]"
