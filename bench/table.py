#!/usr/bin/env python3
"""Prints the results table of a whole-macro run from the figures that bench/macro.py printed."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def rows(found):
    """(figure, value, limit) rows; a missing figure raises."""
    needed = ["bit_errors", "access_ns", "split_mv", "read_energy_pj", "write_energy_pj", "qlat_preb_margin_ns", "code"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise ValueError("no figure " + ", ".join(missing))
    return [
        ("bit errors", f"{found['bit_errors'][0]:.0f}", "0"),
        ("read access, worst (ns)", f"{max(found['access_ns']):.3f}", "at most 4.0"),
        ("bitline split at SAE, least (mV)", f"{min(found['split_mv']):.1f}", "at least 60"),
        ("bitline split at SAE, most (mV)", f"{max(found['split_mv']):.1f}", "at most 150"),
        ("energy per read (pJ)", f"{found['read_energy_pj'][0]:.3f}", "at most 2.5"),
        ("energy per write (pJ)", f"{found['write_energy_pj'][0]:.3f}", "at most 2.5"),
        ("QLAT to PREB margin, least (ns)", f"{min(found['qlat_preb_margin_ns']):.3f}", "at least 0"),
        ("trim code", f"{found['code'][0]:.0f}", ""),
    ]


def main():
    text = Path(sys.argv[1]).read_text()
    print("| figure | value | limit |")
    print("|---|---|---|")
    for name, value, limit in rows(figures(text)):
        print(f"| {name} | {value} | {limit} |")


if __name__ == "__main__":
    main()
