"""Area estimate of the blocks that are not drawn yet, from their schematics.

Each MOSFET counts its channel with a 0.29 um diffusion on each side (W x (L + 0.58)),
each capacitor and resistor its drawn W x L, and the sum of a block's devices is
multiplied by a layout factor for spacing, wells, taps and wiring. It is an estimate,
not a layout.
"""

import argparse
import math
import re
from pathlib import Path

LAYOUT_FACTOR = 4.0
DIFFUSION = 0.58  # um, both sides of the gate
FUNCTIONS = {"max": max, "min": min, "floor": math.floor, "sqrt": math.sqrt}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def evaluate(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    return float(eval(text, {"__builtins__": {}, **FUNCTIONS}, dict(scope)))


def read_subcircuits(files):
    """Subcircuit name -> (ports, default parameters, body lines)."""
    circuits = {}
    for path in files:
        current = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(ASSIGNMENT.findall(" ".join(words[2:])))
                current = (words[1].lower(), ports, defaults, [])
            elif keyword == ".ends" and current:
                circuits[current[0]] = current[1:]
                current = None
            elif current:
                current[3].append(line)
    return circuits


def area(name, circuits, overrides=None):
    """Summed device area of one instance of a subcircuit, in um^2."""
    _, defaults, body = circuits[name]
    scope = {}
    for key, value in {**defaults, **(overrides or {})}.items():
        scope[key] = value if isinstance(value, float) else evaluate(value, scope)
    total = 0.0
    for line in body:
        words = line.split()
        if words[0].lower() == ".param":
            for key, value in ASSIGNMENT.findall(line):
                scope[key] = evaluate(value, scope)
            continue
        if not words[0].lower().startswith("x"):
            continue
        parameters = {key: evaluate(value, scope) for key, value in ASSIGNMENT.findall(line)}
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if model in circuits:
            total += area(model, circuits, parameters)
        elif "fet" in model:
            total += parameters["w"] * (parameters["l"] + DIFFUSION)
        elif "cap_mim" in model or "res_" in model:
            total += parameters["w"] * parameters["l"]
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default="cells")
    args = parser.parse_args()
    cells = Path(args.cells)
    names = ("sampler", "cdac", "capdrv", "bootgate", "topsw", "bias", "digbuf")
    circuits = read_subcircuits([cells / f"{name}.sp" for name in names])
    # the sampler holds both arrays, whose MIM area is given apart
    arrays = 2 * area("cdac", circuits)
    blocks = area("sampler", circuits) - arrays
    bias = area("bias", circuits)
    digbufs = 37 * area("digbuf", circuits)
    print(f"mim_area_arrays_um2 = {arrays:.0f}")
    print(f"devices_sampler_um2 = {blocks:.0f}")
    print(f"devices_bias_um2 = {bias:.0f}")
    print(f"devices_digbuf_um2 = {digbufs:.0f}")
    print(f"estimate_not_drawn_um2 = {LAYOUT_FACTOR * (blocks + bias + digbufs):.0f}")


if __name__ == "__main__":
    main()
