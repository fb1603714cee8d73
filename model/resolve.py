"""The resolve bench's own search and reads, with each checked read's delay written out."""

import re

from .column import ModelError

CODES = (-15, 0, 15)
WORST = "      if delay > worst\n"
CASE = re.compile(r"^case (\S+) (\S+) (\S+)\s*$", re.M)
SEARCHES = re.compile(r"^let searches = (\d+)\s*$", re.M)


def with_cases(text):
    """resolve.sp with an echo of (code index, read phase, delay) ahead of its worst-of test."""
    if text.count(WORST) != 1:
        raise ModelError("resolve.sp has no single worst-of test to echo each read's delay ahead of")
    return text.replace(WORST, '      echo "case $&code $&phase $&delay"\n' + WORST)


def cases(deck_text, log):
    """{(code, data): delay in ns} of the six checked reads, and the worst that the bench printed.

    The bench checks trip - 50, + 50 and - 50 mV at each code; the second read raises DOUT
    (data 1) and the third lowers it (data 0).
    """
    searches = SEARCHES.search(deck_text)
    if not searches:
        raise ModelError("resolve.sp sets no number of search reads")
    phases = {int(searches[1]) + 1: 1, int(searches[1]) + 2: 0}
    found = {}
    for match in CASE.finditer(log):
        try:
            index, phase, delay = int(float(match[1])), int(float(match[2])), float(match[3])
        except ValueError as error:
            raise ModelError(f"unreadable read line '{match[0].strip()}'") from error
        if index not in range(len(CODES)) or phase not in phases:
            raise ModelError(f"read line '{match[0].strip()}' names no checked read")
        case = (CODES[index], phases[phase])
        if case in found:
            raise ModelError(f"code {case[0]}, data {case[1]} read twice")
        found[case] = delay * 1e9
    if len(found) != 2 * len(CODES):
        raise ModelError(f"{len(found)} checked reads in the log, not {2 * len(CODES)}")
    worst = re.findall(r"^delay_ns\s*=\s*(\S+)\s*$", log, re.M)
    if len(worst) != 1:
        raise ModelError("the resolve run printed no single delay_ns")
    # the echo prints six digits, the bench's own print ten
    if abs(float(worst[0]) / max(found.values()) - 1) > 1e-5:
        raise ModelError(f"the reads' worst, {max(found.values()):.6f} ns, is not the bench's {worst[0]} ns")
    return found
