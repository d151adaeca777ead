#!/usr/bin/env python3

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / "sar_logic.sv"]
BENCHES = {
    "tb_sar_logic": ROOT / "tests" / "logic" / "tb_sar_logic.sv",
    "tb_reset": ROOT / "tests" / "logic" / "tb_reset.sv",
}


def parse(text):
    """Figures printed as `name = integer` and the `N passed, N failed` count."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"(\w+) = (-?\d+)", line)
        if match:
            figures[match.group(1)] = int(match.group(2))
        match = re.fullmatch(r"(\d+) passed, (\d+) failed", line)
        if match:
            figures["passed"] = int(match.group(1))
            figures["failed"] = int(match.group(2))
    return figures


def run_bench(name, sources=RTL, work=ROOT / "build" / "logic", options=()):
    """Build and run one testbench, returning its figures and log."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", *options, "-I", str(BENCHES[name].parent), "-s", name, "-o", str(image),
         *map(str, sources), str(BENCHES[name])],
        check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, cwd=work,
                            capture_output=True, text=True, timeout=120)
    return parse(result.stdout), result.stdout


def main():
    bad = 0
    for name in BENCHES:
        figures, log = run_bench(name)
        print(log, end="")
        if name == "tb_sar_logic":
            bad += figures.get("failures", 1) != 0 or figures.get("passed", 0) == 0
        else:
            bad += figures.get("unknown_outputs", 1) != 0 or figures.get("wrong_reset_values", 1) != 0
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
