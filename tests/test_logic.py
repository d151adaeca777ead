import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT / "tools"))

import logic_power  # noqa: E402
import run_benches  # noqa: E402


def test_sequence_and_codes():
    figures, log = run_benches.run_bench("tb_sar_logic")
    assert "failures" in figures, log
    assert figures["passed"] > 1000, log
    assert figures["failures"] == 0, log


def test_reset_leaves_no_unknown_output():
    figures, log = run_benches.run_bench("tb_reset")
    assert "unknown_outputs" in figures and "wrong_reset_values" in figures, log
    assert figures["samples"] > 100 and figures["reset_samples"] > 0, log
    assert figures["unknown_outputs"] == 0, log
    assert figures["wrong_reset_values"] == 0, log


# RESET SCRIPT'S CHECK
RESET_CASES = ROOT / "tests" / "cases" / "logic_reset"


def check_reset_log(log):
    return subprocess.run(["sh", str(ROOT / "benches" / "logic_reset.sh"), str(log)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)


def test_reset_check_passes_a_clean_log():
    result = check_reset_log(RESET_CASES / "clean.log")
    assert result.returncode == 0, result.stderr


# unknown_dout.log comes from tb_reset with DOUT's reset removed, wrong_dn.log with
# dn[9] reset to 0, and error_line.log with an $error in its sample task
@pytest.mark.parametrize("name", [
    "unknown_dout.log", "wrong_dn.log", "truncated.log", "missing.log", "no_samples.log",
    "count_only.log", "error_line.log",
])
def test_reset_check_fails_a_bad_log(name):
    result = check_reset_log(RESET_CASES / name)
    assert result.returncode != 0
    assert "logic_reset:" in result.stderr


# GATE LEVEL
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return logic_power.synthesise(tmp_path_factory.mktemp("synth"))


@pytest.mark.parametrize("bench", ["tb_sar_logic", "tb_reset"])
def test_mapped_netlist_passes(netlist, bench):
    figures, log = run_benches.run_bench(
        bench, sources=[*logic_power.CELL_MODELS, netlist], work=netlist.parent,
        options=["-DFUNCTIONAL", "-DUNIT_DELAY=#0.02"])
    if bench == "tb_sar_logic":
        assert figures.get("failures") == 0 and figures["passed"] > 1000, log
    else:
        assert figures.get("unknown_outputs") == 0 and figures.get("wrong_reset_values") == 0, log
        assert figures.get("reset_samples", 0) > 0, log


# POWER REPORT
REPORT = """Annotated 785 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.69e-05   1.55e-06   5.19e-10   1.85e-05  86.6%
Combinational          1.42e-06   1.33e-06   2.85e-10   2.75e-06  12.9%
----------------------------------------------------------------
Total                  1.80e-05   3.00e-06   1.00e-09   2.10e-05 100.0%
                          86.3%      13.7%       0.0%
"""


def test_report_total_is_read():
    assert logic_power.parse_total_watts(REPORT) == pytest.approx(2.10e-5)


def test_report_with_swapped_total_fails():
    swapped = REPORT.replace("1.80e-05   3.00e-06   1.00e-09   2.10e-05",
                             "2.10e-05   3.00e-06   1.00e-09   1.80e-05")
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_total_watts(swapped)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Annotated 785 pin activities.\n", ""),
    REPORT.replace("Total                  1.80e-05", "Total                  n/a"),
    "\n".join(REPORT.splitlines()[:6]),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_total_watts(text)


def test_power_tool_prints_its_figure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "logic_power.py")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "logic_power_mw"
    assert 0.005 < float(value) < 0.1
