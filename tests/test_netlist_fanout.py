import json
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
RTL = ROOT / "rtl" / "sar_logic.sv"


class NetlistError(RuntimeError):
    pass


# NETLIST
def sequential_cells(liberty=LIBERTY):
    """Names of the Liberty cells that hold state (a flip-flop, latch or state table)."""
    names = set()
    cell = None
    with open(liberty) as text:
        for line in text:
            match = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
            if match:
                cell = match.group(1)
            elif cell and re.match(r"\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(", line):
                names.add(cell)
    if not names:
        raise NetlistError(f"{liberty} names no sequential cell")
    return names


def synthesise(source, top, work):
    """Map a SystemVerilog module to sky130_fd_sc_hd and return it as Yosys JSON."""
    netlist = work / f"{top}.json"
    script = work / f"{top}.ys"
    script.write_text(
        f"read_slang {source}\n"
        f"synth -top {top} -flatten\n"
        f"dfflibmap -liberty {LIBERTY}\n"
        f"abc -liberty {LIBERTY} -dont_use sky130_fd_sc_hd__lpflow_* "
        "-dont_use sky130_fd_sc_hd__probe_*\n"
        "opt_clean -purge\n"
        f"read_liberty -lib {LIBERTY}\n"
        f"write_json {netlist}\n")
    result = subprocess.run(["yosys", "-q", str(script)], cwd=work, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0 or not netlist.exists():
        raise NetlistError(f"yosys failed on {source}: {result.stderr[-2000:]}")
    return json.loads(netlist.read_text())


# FANOUT
def flops_fed_by(netlist, top, port, sequential):
    """Sequential cells that a port reaches through combinational cells only."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the netlist has no module {top}")
    module = modules[top]
    if port not in module.get("ports", {}):
        raise NetlistError(f"{top} has no port {port}")

    # Each net's loads as (cell name, cell type, output nets of the cell).
    loads = {}
    for name, cell in module.get("cells", {}).items():
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"cell {name} ({cell.get('type')}) has no pin directions")
        outputs = [bit for pin, bits in cell["connections"].items()
                   if directions.get(pin) == "output" for bit in bits]
        for pin, bits in cell["connections"].items():
            if directions.get(pin) == "input":
                for bit in bits:
                    loads.setdefault(bit, []).append((name, cell["type"], outputs))

    flops = set()
    seen = set()
    front = list(module["ports"][port]["bits"])
    while front:
        bit = front.pop()
        if bit in seen:
            continue
        seen.add(bit)
        for name, kind, outputs in loads.get(bit, []):
            if kind in sequential:
                flops.add(name)
            else:
                front.extend(outputs)
    return flops


# KNOWN CASES
KNOWN = """
module fan_three (input logic clk, input logic mode, input logic [1:0] a,
                  output logic [2:0] q);
  always_ff @(posedge clk) begin
    q[0] <= mode;
    q[1] <= mode ^ a[0];
    q[2] <= mode ? a[1] : a[0];
  end
endmodule

module fan_one (input logic clk, input logic mode, input logic [1:0] a,
                output logic [2:0] q);
  logic mode_q;
  always_ff @(negedge clk) mode_q <= mode;
  always_ff @(posedge clk) begin
    q[0] <= mode_q;
    q[1] <= mode_q ^ a[0];
    q[2] <= mode_q ? a[1] : a[0];
  end
endmodule

module fan_none (input logic mode, input logic [1:0] a, output logic q);
  assign q = mode ? a[1] : a[0];
endmodule
"""


@pytest.fixture(scope="module")
def sequential():
    return sequential_cells()


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    assert shutil.which("yosys"), "Yosys is needed to synthesise the logic"
    work = tmp_path_factory.mktemp("fanout_known")
    source = work / "known.sv"
    source.write_text(KNOWN)
    return {top: synthesise(source, top, work) for top in ("fan_three", "fan_one", "fan_none")}


@pytest.mark.parametrize("top, count", [("fan_three", 3), ("fan_one", 1), ("fan_none", 0)])
def test_known_fanout(known, sequential, top, count):
    assert len(flops_fed_by(known[top], top, "mode", sequential)) == count


def test_missing_port_or_module_fails(known, sequential):
    with pytest.raises(NetlistError):
        flops_fed_by(known["fan_one"], "fan_one", "speed", sequential)
    with pytest.raises(NetlistError):
        flops_fed_by(known["fan_one"], "fan_two", "mode", sequential)
    with pytest.raises(NetlistError):
        flops_fed_by({}, "fan_one", "mode", sequential)


def test_cell_without_directions_fails(known, sequential):
    netlist = json.loads(json.dumps(known["fan_one"]))
    for cell in netlist["modules"]["fan_one"]["cells"].values():
        del cell["port_directions"]
    with pytest.raises(NetlistError):
        flops_fed_by(netlist, "fan_one", "mode", sequential)


def test_liberty_without_flops_fails(tmp_path):
    liberty = tmp_path / "gates.lib"
    liberty.write_text('library (gates) {\n  cell ("inv") {\n    pin ("Y") { function : "!A"; }\n  }\n}\n')
    with pytest.raises(NetlistError):
        sequential_cells(liberty)


# SAR LOGIC
# RANGE must reach one register only, so that a change near its capture edge
# gives one range for the whole conversion.
def test_range_fans_into_one_flop(tmp_path, sequential):
    netlist = synthesise(RTL, "sar_logic", tmp_path)
    flops = flops_fed_by(netlist, "sar_logic", "range_sel", sequential)
    assert len(flops) == 1, sorted(flops)
