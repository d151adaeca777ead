#!/usr/bin/env python3

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v"]
RTL = ROOT / "rtl" / "sar_logic.sv"
BENCH = ROOT / "tests" / "logic" / "tb_power.sv"

CLOCK_PERIOD_NS = 125.0
OUTPUT_LOAD_PF = 0.005  # input of a digbuf and its wire


class PowerError(RuntimeError):
    pass


def default_work():
    if "SIGNOFF_DIR" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic_power"
    return ROOT / "build" / "logic" / "power"


def run(command, work, log, timeout=60):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                            timeout=timeout, env={**os.environ, "TMPDIR": "/tmp"})
    (work / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed, see {work / log}")
    return result.stdout


def synthesise(work):
    """Map sar_logic to sky130_fd_sc_hd and return the netlist path."""
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "sar_logic.v"
    script = work / "synth.ys"
    # The power-gating and probe cells are kept out because the stock flow
    # does not use them either.
    script.write_text(
        f"read_verilog -sv {RTL}\n"
        "synth -top sar_logic -flatten\n"
        f"dfflibmap -liberty {LIBERTY}\n"
        f"abc -liberty {LIBERTY} -dont_use sky130_fd_sc_hd__lpflow_* "
        "-dont_use sky130_fd_sc_hd__probe_*\n"
        "opt_clean -purge\n"
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO\n"
        "opt_clean -purge\n"
        f"write_verilog -noattr -noexpr {netlist}\n"
        f"stat -liberty {LIBERTY}\n")
    run(["yosys", "-q", "-l", "yosys.log", str(script)], work, "yosys.out")
    if not netlist.exists() or "sky130_fd_sc_hd__df" not in netlist.read_text():
        raise PowerError("synthesis wrote no mapped netlist")
    return netlist


def gate_level_image(work, netlist, bench, top):
    """Compile a testbench around the mapped netlist with the cells' functional models."""
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.02", "-I", str(bench.parent), "-s", top,
         "-o", str(image), *map(str, CELL_MODELS), str(netlist), str(bench)],
        work, f"{top}.iverilog.log")
    return image


def activity(work, netlist):
    image = gate_level_image(work, netlist, BENCH, "tb_power")
    vcd = work / "power.vcd"
    vcd.unlink(missing_ok=True)
    run(["vvp", "-n", str(image)], work, "tb_power.log")
    if not vcd.exists() or vcd.stat().st_size == 0:
        raise PowerError("the activity run wrote no VCD")
    return vcd


def report_power(work, netlist, vcd):
    script = work / "power.tcl"
    script.write_text(
        f"read_liberty {LIBERTY}\n"
        f"read_verilog {netlist}\n"
        "link_design sar_logic\n"
        f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports clk]\n"
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]\n"
        f"read_vcd -scope tb_power/dut {vcd}\n"
        "report_power\n"
        "exit\n")
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], work, "sta.log")
    return parse_total_watts(text)


def parse_total_watts(text):
    """Total power in watts from the group table of OpenSTA's report_power."""
    if "Annotated" not in text:
        raise PowerError("OpenSTA annotated no activity from the VCD")
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0] == "Total":
            try:
                values = [float(field) for field in fields[1:5]]
            except ValueError:
                continue
            total = values[3]
            if total <= 0 or abs(sum(values[:3]) - total) > 0.02 * total:
                raise PowerError(f"implausible power line: {line.strip()}")
            return total
    raise PowerError("no Total line in the power report")


def main():
    work = default_work()
    try:
        netlist = synthesise(work)
        vcd = activity(work, netlist)
        watts = report_power(work, netlist, vcd)
    except (PowerError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"logic_power_mw = {watts * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
