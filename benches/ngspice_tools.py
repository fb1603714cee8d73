"""Running the project's decks outside signoff: kit header, deck assembly, log checks."""

import concurrent.futures
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error\b|Error\b|ERROR\b|Fatal\b)|Timestep too small|simulation\(s\) aborted|mismatched", re.M)
RESCAP = {"tt": "res_typical__cap_typical", "ss": "res_high__cap_high", "ff": "res_low__cap_low"}
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def values(text, names):
    """The last printed value of each name; a missing or unparsable one is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError as error:
                raise BenchError(f"cannot read {match[1]} from '{line.strip()}'") from error
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"the log has no {', '.join(missing)}")
    return found


def check_log(text):
    if match := ERROR.search(text):
        line = text[match.start():].splitlines()[0]
        raise BenchError(f"ngspice: {line.strip()}")


def kit_header(process, temp, vdd, vdd_ao, seed=None):
    """The kit's combined models at one corner, as signoff loads them, with mismatch when a seed is given."""
    if process not in RESCAP:
        raise BenchError(f"no models for the process corner {process}")
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise BenchError(f"{kit} is missing")
    rescap, passives = RESCAP[process], PASSIVES[process]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f".param MC_MM_SWITCH={int(seed is not None)} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}", f".param vdd_ao={vdd_ao}"]
    return "\n".join(lines) + "\n"


def cells_netlist(names):
    return "\n".join((ROOT / "design" / f"{name}.spice").read_text() for name in names)


def deck(source, header, netlist, folder, extra="", column=None):
    """A runnable deck: the bench's title, the corner's header, the cells if any, then the bench body.

    column replaces the column subcircuit, for tests with a stand-in of known trip.
    """
    title, body = source.read_text().split("\n", 1)

    def include(match):
        return f'.include "{(source.parent / match[1]).resolve()}"'

    body = re.sub(r"(?m)^\.include\s+(\.\./\S+)", include, body)
    if column:
        body, count = re.subn(r'(?m)^\.include "[^"]*/design/column\.spice"', f'.include "{column}"', body)
        if count != 1:
            raise BenchError(f"{source.name} includes no column to replace")
    if "trim_sar_cosim" in body:
        image = ROOT / "build" / "logic" / "trim_sar_cosim.vvp"
        if not image.exists():
            raise BenchError(f"{image} is missing; run make logic")
        link = folder / "cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(image)
        # ngspice lowers the case of sim_args, so the image is reached through a link here
        cosim = (ROOT / "rtl" / "trim_sar_cosim.spice").read_text().replace("$ROOT/build/logic/trim_sar_cosim.vvp", "./cosim.vvp")
        (folder / "trim_sar_cosim.spice").write_text(cosim)
        body = re.sub(r'(?m)^\.include "[^"]*trim_sar_cosim\.spice"', '.include "trim_sar_cosim.spice"', body)
    if extra:
        body = re.sub(r"(?m)^\.end\s*$", f"{extra}\n.end", body)
    cells = [f'.include "{netlist}"'] if netlist else []
    return "\n".join([title, header, *cells, body])


def run(text, folder, name):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}; see {folder / name}.log")
    check_log(log)
    return log


def drawn_netlist():
    """sa_latch and trim_array as extracted by signoff, the other blocks' schematics."""
    parts = []
    for name in ("sa_latch", "trim_array"):
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run signoff extract signoff/core.toml sa_latch trim_array")
        parts.append(path.read_text())
    parts += [(ROOT / "design" / f"{name}.spice").read_text() for name in ("power_gate", "precharge_eq", "column_mux")]
    return "\n".join(parts)


def sweep(measure, conditions, points, workers=2):
    """measure(*condition, point) over every condition and point, as {condition: {point: value}}."""
    results = {condition: {} for condition in conditions}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(measure, *condition, point): (condition, point)
                   for condition in conditions for point in points}
        for future in concurrent.futures.as_completed(futures):
            condition, point = futures[future]
            try:
                results[condition][point] = future.result()
            except BenchError as error:
                raise BenchError(f"{condition} at {point}: {error}") from error
    return results


CONDITION_ROW = re.compile(r"^\| (tt|ss|ff), ([\d.]+) V, (-?\d+) C \| (.*)$")


def condition_table(results, points, heading, number):
    """A markdown table with a row a condition (process, vdd, temp) and a column a point."""
    lines = ["| corner | " + " | ".join(heading(point) for point in points) + " |", "|---|" + "---|" * len(points)]
    for (process, vdd, temp), row in results.items():
        lines.append(f"| {process}, {vdd} V, {temp} C | " + " | ".join(number(row[point]) for point in points) + " |")
    return "\n".join(lines)


def read_condition_table(text, points, conditions, source):
    """The results that condition_table wrote, which must hold every condition."""
    results = {}
    for line in text.splitlines():
        if match := CONDITION_ROW.match(line):
            fields = [field.strip() for field in match[4].split("|")][:len(points)]
            results[(match[1], float(match[2]), int(match[3]))] = dict(zip(points, map(float, fields)))
    if sorted(results) != sorted(conditions):
        raise BenchError(f"{source} does not hold the {len(conditions)} conditions")
    return results
