"""Bench decks run around the comparator stand-in, for the tests of their searches and judgements."""

import dataclasses
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IMAGE = ROOT / "build" / "logic" / "trim_sar_cosim.vvp"
INCLUDE = re.compile(r"(?m)^\.include\s+(\S+)\s*$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

sys.path.insert(0, str(ROOT / "benches"))
import ngspice_tools  # noqa: E402


@dataclasses.dataclass
class Run:
    code: int
    log: str
    figures: dict

    def errors(self):
        return [line.strip() for line in self.log.splitlines() if line.strip().lower().startswith("error")]


def column(shell):
    """The stand-in column, bare or inside comparator_in_column's precharge, header and output."""
    text = (CASES / "comparator_column.spice").read_text()
    if not shell:
        return text
    text = text.replace(".subckt column ", ".subckt comparator ").replace(".ends column", ".ends comparator")
    return text + "\n" + (CASES / "comparator_in_column.spice").read_text()


def logic(folder):
    """The trim logic's d_cosim wrapper, reaching the Icarus image through a lower-case link."""
    if not IMAGE.exists():
        subprocess.run(["make", "-s", "logic"], cwd=ROOT, check=True)
    link = folder / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)
    text = (ROOT / "rtl" / "trim_sar_cosim.spice").read_text()
    return text.replace("$ROOT/build/logic/trim_sar_cosim.vvp", "./cosim.vvp")


def deck(bench, folder, params="", shell=True, edit=None):
    """The bench's deck with the stand-in in place of the column, and square-law bitline cells.

    params follow the stand-in's own defaults. edit, if given, changes the bench's own text and
    that of any file that it includes: edit(name, text) returns the new text."""
    source = ROOT / "benches" / bench
    text = source.read_text()
    title, body = (edit(source.name, text) if edit else text).split("\n", 1)

    def include(match):
        name = match[1]
        if name.endswith("design/column.spice"):
            return column(shell) + (f"\n.param {params}" if params else "")
        if name.endswith("trim_sar_cosim.spice"):
            return logic(folder)
        text = (source.parent / name).read_text()
        return edit(pathlib.Path(name).name, text) if edit else text

    body = INCLUDE.sub(include, body)
    header = [".param vdd=1.8 vdd_ao=1.8", (CASES / "level1_nfet.spice").read_text()]
    return "\n".join([title, *header, body])


def run(bench, folder, params="", shell=True, edit=None):
    """Runs the deck in ngspice and keeps its exit code, its log and the figures that it printed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = pathlib.Path(bench).stem
    (folder / ".spiceinit").write_text(ngspice_tools.SPICEINIT)
    (folder / f"{name}.sp").write_text(deck(bench, folder, params, shell, edit))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        if match := FIGURE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return Run(done.returncode, log, figures)
