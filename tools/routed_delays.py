#!/usr/bin/env python3
"""Write the routed logic's slow-corner output delays into cells/logic_io.sp."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC_IO = ROOT / "cells" / "logic_io.sp"
RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "sar_logic" / "base"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

# Outputs in the order of the co-simulation's output vector, named as in the routed netlist
PORTS = (
    [f"dout[{bit}]" for bit in range(9, -1, -1)]
    + ["done", "track_h", "track_l", "top_on", "latch_clk"]
    + [f"up[{bit}]" for bit in range(9, -1, -1)]
    + [f"dn[{bit}]" for bit in range(9, -1, -1)]
    + ["up_dummy", "dn_dummy"]
)

# Outputs that the routed netlist ties to a constant cell
TIED = ("up_dummy",)

# The bridges already put 0.40 ns between CLK and each bridge output's midpoint:
# 50 ps in the input bridge, 250 ps in the co-simulation and half of the 200 ps ramp.
BRIDGE_DELAY_NS = 0.40

BEGIN = "* ROUTED OUTPUT DELAYS"
END = "* END OF ROUTED OUTPUT DELAYS"

TIMING = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
foreach port {{{ports}}} {{
  foreach edge {{rise fall}} {{
    set ends [find_timing_paths -${{edge}}_to [get_ports $port] -path_delay max]
    if {{[llength $ends] != 1}} {{
      puts "unconstrained $port $edge"
      continue
    }}
    set end [lindex $ends 0]
    if {{![$end is_path_delay]}} {{
      puts "unconstrained $port $edge"
      continue
    }}
    puts [format "arrival %s %s %.4f" $port $edge [expr {{[$end data_arrival_time] * 1e9}}]]
  }}
}}
"""


class DelayError(RuntimeError):
    pass


def slow_liberty():
    """The slow corner's library, as the flow's configuration names it."""
    result = subprocess.run(
        ["make", "-s", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         "print-SLOW_LIB_FILES"],
        capture_output=True, text=True, timeout=120,
    )
    names = [line.split(":", 1)[1].split() for line in result.stdout.splitlines()
             if line.startswith("SLOW_LIB_FILES:")]
    if len(names) != 1 or len(names[0]) != 1:
        raise DelayError("flow/config.mk names no single SLOW_LIB_FILES")
    liberty = Path(names[0][0])
    if not liberty.is_file():
        raise DelayError(f"{liberty}: no such file")
    return liberty


def parse_arrivals(text):
    """Arrival of each port's rise and fall after its launching CLK edge (ns), from the STA log."""
    arrivals = {}
    unconstrained = set()
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["unconstrained"] and len(fields) == 3:
            unconstrained.add((fields[1], fields[2]))
        if fields[:1] == ["arrival"] and len(fields) == 4:
            arrivals[(fields[1], fields[2])] = float(fields[3])

    # A port tied to a constant cell has no path at all, and keeps the bridges' delay.
    for port in PORTS:
        found = [(port, edge) in arrivals for edge in ("rise", "fall")]
        tied = all((port, edge) in unconstrained for edge in ("rise", "fall"))
        if not all(found) and not (port in TIED and tied):
            raise DelayError(f"{port}: no arrival for both edges")
    return arrivals


def measure(results, liberty, work):
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise DelayError(f"{results / name}: no such file, run make flow")
    script = work / "routed_delays.tcl"
    script.write_text(TIMING.format(liberty=liberty, results=results, ports=" ".join(PORTS)))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=600)
    (work / "routed_delays.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DelayError(f"openroad exited {result.returncode}, see {work / 'routed_delays.log'}")
    return parse_arrivals(result.stdout)


def node(port):
    return re.sub(r"\[(\d+)\]", r"\1", port)


def block(arrivals, source):
    """The generated parameter block of logic_io.sp."""
    lines = [
        BEGIN,
        f"* Written by tools/routed_delays.py from the routed logic's timing with {source}.",
        "* Rerun it after every flow run.",
        f"* Each is a control's delay beyond the bridges' {BRIDGE_DELAY_NS:.2f} ns, rise then fall.",
        "* logic_timing = 1 applies them, and 0 keeps the bridges' own delay on every output.",
        ".param logic_timing=0",
    ]
    for port in PORTS:
        if port in TIED:
            lines.append(f".param routed_{node(port)}_rise=0 routed_{node(port)}_fall=0 $ tied off")
            continue
        extra = [arrivals[(port, edge)] - BRIDGE_DELAY_NS for edge in ("rise", "fall")]
        if min(extra) <= 0:
            raise DelayError(f"{port}: routed delay under the bridges' own {BRIDGE_DELAY_NS} ns")
        lines.append(f".param routed_{node(port)}_rise={extra[0]:.4f}n routed_{node(port)}_fall={extra[1]:.4f}n")
    lines.append(END)
    return "\n".join(lines) + "\n"


def replace_block(text, new):
    start = text.find(BEGIN)
    stop = text.find(END)
    if start < 0 or stop < start:
        raise DelayError(f"{LOGIC_IO}: no generated block to replace")
    stop = text.index("\n", stop) + 1
    return text[:start] + new + text[stop:]


def table(arrivals):
    rows = ["| port | rise (ns) | fall (ns) |", "|---|---|---|"]
    for port in PORTS:
        if port in TIED:
            rows.append(f"| {port} | tied off | tied off |")
        else:
            rows.append(f"| {port} | {arrivals[(port, 'rise')]:.3f} | {arrivals[(port, 'fall')]:.3f} |")
    controls = [value for (port, _), value in arrivals.items() if not port.startswith(("dout", "done"))]
    rows.append(f"controls from {min(controls):.3f} to {max(controls):.3f} ns, "
                f"spread {max(controls) - min(controls):.3f} ns")

    for (rising, falling), values in skews(arrivals).items():
        bit = min(values, key=values.get)
        rows.append(f"{rising}[k] rise less {falling}[k] fall: from {values[bit]:.3f} ns ({rising}[{bit}]) "
                    f"to {max(values.values()):.3f} ns")
    return "\n".join(rows)


def skews(arrivals):
    """Rise of one of up[k] and dn[k] less the fall of the other, for each group k (ns).

    At every trial one of the two rises and the other falls, and the falling one
    turns its switch off, so a positive skew breaks before it makes.
    """
    return {
        (rising, falling): {bit: arrivals[(f"{rising}[{bit}]", "rise")] - arrivals[(f"{falling}[{bit}]", "fall")]
                            for bit in range(10)}
        for rising, falling in (("up", "dn"), ("dn", "up"))
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder of 6_final.odb, .sdc and .spef")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "routed_delays", help="folder for the log")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; fail if a group makes before it breaks, and say whether logic_io.sp is current")
    arguments = parser.parse_args()
    arguments.work.mkdir(parents=True, exist_ok=True)
    try:
        liberty = slow_liberty()
        arrivals = measure(arguments.results.resolve(), liberty, arguments.work)
        print(f"slow corner: {liberty.name}")
        print(table(arrivals))
        text = LOGIC_IO.read_text()
        updated = replace_block(text, block(arrivals, liberty.name))
    except (DelayError, subprocess.TimeoutExpired) as error:
        sys.exit(f"routed_delays: {error}")
    if arguments.check:
        print(f"{LOGIC_IO.name} {'holds these delays' if updated == text else 'holds other delays'}")
    else:
        LOGIC_IO.write_text(updated)

    # The MSB driver passes charge from VREFP to VREFN once the rising control leads
    # (the capdrv_overlap bench), so a routing that does so is refused.
    leading = [f"{rising}[{bit}]" for (rising, _), values in skews(arrivals).items()
               for bit, value in values.items() if value < 0]
    if leading:
        sys.exit(f"routed_delays: {', '.join(leading)} rise before the other control of the group falls")


if __name__ == "__main__":
    main()
