import time
from pathlib import Path

import pytest

from benches import command_decks
from benches.command_decks import DeckError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/command_decks")


def test_extracted_comparator_is_accepted():
    command_decks.require_extracted_comparator(ROOT / CASES / "extracted.spice")


@pytest.mark.parametrize("name", ["schematic.spice", "marked_not_flat.spice", "leaf.sp"])
def test_schematic_comparator_is_refused(name):
    with pytest.raises(DeckError):
        command_decks.require_extracted_comparator(ROOT / CASES / name)


def test_deck_inlines_parents_and_drops_provided_cells(tmp_path):
    image = ROOT / command_decks.COSIM_IMAGE
    if not image.is_file():
        pytest.fail(f"{image} is missing: run make build first")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = ROOT / CASES / "extracted.spice"
    deck = command_decks.write_deck(
        CASES / "deck.sp", tmp_path, header, netlist, replace={".param code=512": ".param code=600"}
    )
    lines = deck.read_text().splitlines()
    assert lines[0] == "title of the case deck"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    text = "\n".join(lines[3:])
    assert ".subckt parent a b" in text
    assert ".subckt digbuf" not in text
    assert "provided by the netlist" in text
    assert ".param code=600" in text and ".param code=512" not in text
    assert 'sim_args=["./sar_cosim.vvp"]' in text
    assert "$ROOT" not in text
    assert (tmp_path / "sar_cosim.vvp").resolve() == image.resolve()


def test_missing_replacement_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n")
    with pytest.raises(DeckError):
        command_decks.write_deck(
            CASES / "deck.sp", tmp_path, header, ROOT / CASES / "extracted.spice",
            replace={".param absent=1": ".param absent=2"},
        )


def test_include_loop_and_missing_file_fail():
    with pytest.raises(DeckError):
        command_decks.inline(CASES / "loop.sp", ROOT, set())
    with pytest.raises(DeckError):
        command_decks.inline(CASES / "absent.sp", ROOT, set())


def test_printed_value():
    log = "noise\nvn_uv = 146.6\nother = 2\n"
    assert command_decks.printed(log, "vn_uv") == pytest.approx(146.6)
    with pytest.raises(DeckError):
        command_decks.printed(log + "vn_uv = 3\n", "vn_uv")
    with pytest.raises(DeckError):
        command_decks.printed(log, "absent")
    with pytest.raises(DeckError):
        command_decks.printed("vn_uv = abc\n", "vn_uv")


def test_side_decks_wait_for_a_free_core(tmp_path, monkeypatch):
    running = []
    started = []
    most = [0]

    def fake_run(deck, folder):
        running.append(folder)
        started.append(folder)
        most[0] = max(most[0], len(running))
        time.sleep(0.05)
        running.remove(folder)
        return f"log of {deck.name}"

    monkeypatch.setattr(command_decks, "run_ngspice", fake_run)
    monkeypatch.setattr(command_decks, "cores", lambda: 2)
    header = tmp_path / "header.spice"
    header.write_text("\n")
    benches = {name: CASES / "leaf.sp" for name in ("first", "second", "third", "fourth")}
    logs, folders = command_decks.run_side_by_side(benches, tmp_path, header, ROOT / CASES / "schematic.spice",
                                                   main="first")
    assert most[0] == 2
    assert set(started[:2]) == {tmp_path, tmp_path / "second"}
    assert set(started[2:]) == {tmp_path / "third", tmp_path / "fourth"}
    assert set(logs) == set(benches)
    assert folders["first"] == tmp_path and folders["second"] == tmp_path / "second"


def test_header_parameter(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vrefp=1.1\n.param VREFN = 0.7\n")
    assert command_decks.header_parameter(header, "vrefp") - command_decks.header_parameter(header, "vrefn") \
        == pytest.approx(0.4)
    with pytest.raises(DeckError):
        command_decks.header_parameter(header, "vcmi")


def test_plusargs_round_trip(tmp_path):
    path = tmp_path / "given.plusargs"
    path.write_text("+alpha=0.97 +seed=3\n+vos=-3.3867e-3\n")
    parameters = command_decks.read_plusargs(path)
    assert parameters == {"alpha": 0.97, "seed": 3, "vos": -3.3867e-3}
    assert command_decks.plusargs(parameters) == ["+alpha=0.97", "+seed=3", "+vos=-0.0033867"]
    path.write_text("alpha=0.97\n")
    with pytest.raises(DeckError):
        command_decks.read_plusargs(path)
