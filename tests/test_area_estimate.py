import pytest

from tools.area_estimate import area, read_subcircuits


def test_known_block(tmp_path):
    netlist = tmp_path / "block.sp"
    netlist.write_text(
        ".subckt leaf a b units=2\n"
        ".param w1={max(0.42, 2*units)}\n"
        "xm1 a b a a sky130_fd_pr__nfet_01v8 l=0.15 w={w1} $ comment\n"
        "xc1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=3\n"
        ".ends leaf\n"
        ".subckt top a b\n"
        "xl1 a b leaf units=4\n"
        "xl2 a b leaf\n"
        "+ units=0.1\n"
        "xr1 a b a sky130_fd_pr__res_high_po w=0.69 l=10\n"
        ".ends top\n"
    )
    circuits = read_subcircuits([netlist])
    leaf_4 = 8 * (0.15 + 0.58) + 6
    leaf_small = 0.42 * (0.15 + 0.58) + 6
    assert area("leaf", circuits) == pytest.approx(4 * (0.15 + 0.58) + 6)
    assert area("top", circuits) == pytest.approx(leaf_4 + leaf_small + 6.9)
