import re
from pathlib import Path

import pytest

from tools.routed_delays import (
    BEGIN,
    BRIDGE_DELAY_NS,
    END,
    LOGIC_IO,
    PORTS,
    DelayError,
    block,
    parse_arrivals,
    replace_block,
    skews,
)

ROOT = Path(__file__).resolve().parent.parent
STA_LOG = ROOT / "tests/cases/routed_delays/sta.log"


def test_every_port_and_edge_is_read():
    arrivals = parse_arrivals(STA_LOG.read_text())
    assert arrivals[("up[9]", "rise")] == pytest.approx(2.0157)
    assert arrivals[("track_l", "rise")] == pytest.approx(2.6995)
    assert len(arrivals) == 2 * len(PORTS) - 2


def test_a_missing_edge_fails():
    text = "\n".join(line for line in STA_LOG.read_text().splitlines() if line != "arrival dn[3] fall 1.8552")
    with pytest.raises(DelayError, match=r"dn\[3\]"):
        parse_arrivals(text)


def test_an_unconstrained_control_fails():
    text = STA_LOG.read_text().replace("arrival latch_clk fall 2.4043", "unconstrained latch_clk fall")
    with pytest.raises(DelayError, match="latch_clk"):
        parse_arrivals(text)


def test_block_holds_the_delay_beyond_the_bridges():
    text = block(parse_arrivals(STA_LOG.read_text()), "slow.lib")
    assert text.startswith(BEGIN) and text.rstrip().endswith(END)
    assert ".param logic_timing=0" in text
    match = re.search(r"routed_up9_rise=([0-9.]+)n", text)
    assert float(match.group(1)) == pytest.approx(2.0157 - BRIDGE_DELAY_NS, abs=1e-4)


def test_a_delay_under_the_bridges_fails():
    text = STA_LOG.read_text().replace("arrival top_on fall 1.8799", "arrival top_on fall 0.3000")
    with pytest.raises(DelayError, match="top_on"):
        block(parse_arrivals(text), "slow.lib")


def test_only_the_block_is_replaced():
    text = f"head\n{BEGIN}\nold\n{END}\ntail\n"
    assert replace_block(text, f"{BEGIN}\nnew\n{END}\n") == f"head\n{BEGIN}\nnew\n{END}\ntail\n"
    with pytest.raises(DelayError):
        replace_block("no block here\n", "x\n")


def test_logic_io_defines_every_delay_that_it_uses():
    text = LOGIC_IO.read_text()
    generated = text[text.index(BEGIN):text.index(END)]
    defined = set(re.findall(r"(routed_\w+)=", generated))
    used = set(re.findall(r"\b(routed_\w+)\b", text[text.index(END):]))
    assert used and used <= defined
    assert len(re.findall(r"^adly_\w+ ", text, re.MULTILINE)) == len(PORTS)


def test_skew_of_each_group():
    values = skews(parse_arrivals(STA_LOG.read_text()))
    assert values[("up", "dn")][9] == pytest.approx(2.0157 - 1.8439, abs=1e-4)
    assert min(values[("dn", "up")].values()) > 0
