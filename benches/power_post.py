import re
import subprocess
import sys
from pathlib import Path
import os

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    analog = figures((run / "run.log").read_text())
    for name in ("analog_mw", "window_us"):
        if name not in analog:
            sys.exit(f"power: the deck printed no {name}")
    if not 3.9 < analog["window_us"] < 4.1:
        sys.exit(f"power: the window spans {analog['window_us']} us, not two conversions")

    result = subprocess.run([sys.executable, "tools/logic_power.py"], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"power: logic power failed\n{result.stdout}{result.stderr}")
    logic = figures(result.stdout)
    if "logic_power_mw" not in logic:
        sys.exit("power: tools/logic_power.py printed no logic_power_mw")

    print(f"logic_mw = {logic['logic_power_mw']:.5f}")
    print(f"total_mw = {analog['analog_mw'] + logic['logic_power_mw']:.5f}")


if __name__ == "__main__":
    main()
