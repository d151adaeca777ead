"""Fail unless every run of a deck that holds the comparator simulated its extraction.

signoff's table labels a row "met on the schematic" when any cell of its run is
simulated from SPICE (bias and digbuf are), so the table cannot show which
comparator a run held. This reads the cells that each run was given instead.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

INSTANCE = re.compile(r"^\s*x\S*\s.*\scomparator\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+comparator\s", re.IGNORECASE)


def reaches_comparator(deck, root, seen=None):
    """True when the deck, or a file that it includes, places a comparator."""
    seen = set() if seen is None else seen
    path = (root / deck).resolve()
    if path in seen or not path.is_file():
        return False
    seen.add(path)
    for line in path.read_text().splitlines():
        if INSTANCE.match(line):
            return True
        match = INCLUDE.match(line)
        if match and reaches_comparator(match.group(1).strip("\"'"), root, seen):
            return True
    return False


def comparator_is_extracted(cells):
    """None when the file holds no comparator, else whether it is the marked extraction."""
    lines = Path(cells).read_text().splitlines()
    for number, line in enumerate(lines):
        if SUBCKT.match(line):
            return number > 0 and "extracted" in lines[number - 1].lower()
    return None


def check(config, runs, root):
    """Return the list of problems; an empty list passes."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    problems = []
    checked = 0
    for bench in benches:
        if "deck" not in bench or not reaches_comparator(bench["deck"], root):
            continue
        folders = sorted(path.parent for path in (Path(runs) / "spec" / bench["name"]).glob("*/cells.spice"))
        if not folders:
            problems.append(f"{bench['name']}: no run folder with cells.spice under {runs}")
            continue
        for folder in folders:
            state = comparator_is_extracted(folder / "cells.spice")
            if state is None:
                problems.append(f"{folder}: its cells hold no comparator")
            elif not state:
                problems.append(f"{folder}: the comparator is not the extraction")
            else:
                checked += 1
    if checked == 0 and not problems:
        problems.append("no deck of the configuration reaches the comparator")
    return problems, checked


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="signoff configuration, e.g. signoff/mosnib.toml")
    parser.add_argument("runs", help="signoff's output folder of that configuration")
    args = parser.parse_args()
    problems, checked = check(args.config, args.runs, Path.cwd())
    for problem in problems:
        print(f"check_extracted_runs: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)
    print(f"check_extracted_runs: {checked} runs of comparator decks simulated the extraction")


if __name__ == "__main__":
    main()
