from pathlib import Path

import pytest

from mosnib_meas.pair_caps import main, net_capacitance, pair_table, spice_value

CASE = Path(__file__).parent / "cases" / "pair_caps" / "extracted.spice"


# VALUES
@pytest.mark.parametrize(
    "text, farads",
    [("2f", 2e-15), ("1.5e-15", 1.5e-15), ("0.004p", 4e-15), ("3000a", 3e-15), ("1fF", 1e-15),
     ("2meg", 2e6), ("5m", 5e-3), ("7", 7.0)],
)
def test_spice_value(text, farads):
    assert spice_value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "f", "1x", "1.2.3f"])
def test_spice_value_refuses(text):
    with pytest.raises(ValueError):
        spice_value(text)


# NET TOTALS
def test_net_totals():
    totals = net_capacitance(CASE.read_text())
    assert 1e15 * totals["a"] == pytest.approx(2.75)
    assert 1e15 * totals["b"] == pytest.approx(2.0)
    assert 1e15 * totals["c"] == pytest.approx(5.0)
    assert 1e15 * totals["d"] == pytest.approx(4.2)
    assert 1e15 * totals["vdd"] == pytest.approx(2.45)
    # the capacitor from vss to itself counts nowhere
    assert 1e15 * totals["vss"] == pytest.approx(10.5)


# PAIR TABLE
def test_pair_table():
    rows = pair_table(CASE.read_text(), [("a", "b"), ("d", "c")])
    a, b, a_ff, b_ff, diff, pct = rows[0]
    assert (a, b) == ("a", "b")
    assert (a_ff, b_ff, diff) == pytest.approx((2.75, 2.0, 0.75))
    assert pct == pytest.approx(100 * 0.75 / 2.375)
    _, _, a_ff, b_ff, diff, pct = rows[1]
    assert (a_ff, b_ff, diff) == pytest.approx((4.2, 5.0, -0.8))
    assert pct == pytest.approx(-100 * 0.8 / 4.6)


def test_printed_table(capsys):
    main([str(CASE), "--pair", "a", "b", "--pair", "c", "d"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["a", "b", "2.750", "2.000", "0.750", "31.58"]
    assert lines[2].split() == ["c", "d", "5.000", "4.200", "0.800", "17.39"]


# REFUSALS
def test_missing_net_fails():
    with pytest.raises(SystemExit) as stop:
        main([str(CASE)])
    assert "inp" in str(stop.value.code)


@pytest.mark.parametrize(
    "text",
    [
        "* no capacitor\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
        "C0 a vss -1f\nC1 b vss 1f\n",
        "C0 a vss\nC1 b vss 1f\n",
        "+ a vss 1f\nC1 b vss 1f\n",
    ],
)
def test_bad_netlist_fails(tmp_path, text):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    with pytest.raises(SystemExit) as stop:
        main([str(netlist), "--pair", "a", "b"])
    assert stop.value.code not in (0, None)
