"""Batch ngspice runs and strict reading of their logs."""

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path


class SpiceError(Exception):
    pass


MARK = "@@"

# Lines that mean the numbers cannot be trusted, even when ngspice exits with 0.
_TROUBLE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|\bfailed\b|"
    r"transient op|iteration limit|no convergence|gmin stepping failed|source stepping failed|"
    r"unknown subckt|could not find|undefined parameter|can't find",
    re.I,
)


@dataclass
class Deck:
    name: str
    body: str                        # circuit lines, models included
    control: list                    # .control lines after set num_threads=1
    keys: list                       # every value the control part echoes
    tables: dict = field(default_factory=dict)   # wrdata file -> column count
    may_fail: list = field(default_factory=list) # measures whose failure the deck handles itself

    def text(self):
        lines = [f"* {self.name}", self.body, ".control", "set num_threads=1"]
        lines += self.control
        lines += [f'echo "{MARK} end"', ".endc", ".end", ""]
        return "\n".join(lines)


def echo(key, expression):
    """Control lines that print one scalar as '@@ key value'."""
    variable = "r_" + re.sub(r"\W", "_", key)
    return [f"let {variable} = {expression}", f'echo "{MARK} {key}" $&{variable}']


_MEASURE_FAILED = re.compile(r"^\s*(?:meas\S*\s+\S+\s+(\S+)\s.*\bfailed!?|error:\s+measure\s+(\S+)\s.*)\s*$", re.I)


def parse_log(text, keys, source="log", may_fail=()):
    if text is None:
        raise SpiceError(f"{source}: no ngspice log")
    allowed = {name.lower() for name in may_fail}
    for line in text.splitlines():
        failed = _MEASURE_FAILED.match(line)
        if failed and (failed[1] or failed[2]).lower() in allowed:
            continue
        if _TROUBLE.search(line):
            raise SpiceError(f"{source}: ngspice reported trouble: {line.strip()}")
    values = {}
    ended = False
    for line in text.splitlines():
        if not line.startswith(MARK + " "):
            continue
        parts = line.split()
        if parts[1:] == ["end"]:
            ended = True
            continue
        if len(parts) != 3:
            raise SpiceError(f"{source}: unreadable result line: {line.strip()}")
        key, raw = parts[1], parts[2]
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"{source}: {key} is not a number: {raw}") from None
        if key in values:
            raise SpiceError(f"{source}: {key} printed twice")
        if value != value or abs(value) == float("inf"):
            raise SpiceError(f"{source}: {key} is {raw}")
        values[key] = value
    if not ended:
        raise SpiceError(f"{source}: log ends before the closing mark, so the run did not finish")
    missing = [key for key in keys if key not in values]
    if missing:
        raise SpiceError(f"{source}: no value for {', '.join(missing)}")
    return values


def read_table(path, columns):
    """A wrdata file: each vector printed as a (scale, value) pair of columns."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: table missing")
    scale, rows = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(item) for item in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: unreadable row") from None
        if len(row) != 2 * columns:
            raise SpiceError(f"{path}:{number}: {len(row)} numbers, expected {2 * columns}")
        scale.append(row[0])
        rows.append(row[1::2])
    if len(rows) < 2:
        raise SpiceError(f"{path}: fewer than two rows")
    return scale, rows


def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice not found on PATH")
    return found


def run_one(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{deck.name}.sp"
    log_path = folder / f"{deck.name}.log"
    for table in deck.tables:
        (folder / table).unlink(missing_ok=True)
    deck_path.write_text(deck.text())
    result = subprocess.run([ngspice(), "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{log_path}: ngspice exited with {result.returncode}")
    values = parse_log(log, deck.keys, source=str(log_path), may_fail=deck.may_fail)
    tables = {name: read_table(folder / name, columns) for name, columns in deck.tables.items()}
    return values, tables


def run(decks, folder, jobs=2):
    """Runs the decks, at most two at a time, and returns (values, tables) for each in order."""
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError(f"two decks of one batch share a name: {sorted(names)}")
    jobs = max(1, min(jobs, 2))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, deck, folder) for deck in decks]
        return [future.result() for future in futures]
