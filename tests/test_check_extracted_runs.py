import textwrap

from tools.check_extracted_runs import check

EXTRACTED = "* comparator, extracted by Magic\n.subckt comparator inp inn clk outp outn vbn vcasc vdd vss\n.ends\n"
SCHEMATIC = "* comparator\n.subckt comparator inp inn clk outp outn vbn vcasc vdd vss\n.ends\n"


def project(tmp_path, cells_by_run):
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.sp").write_text("xcmp a b c d e f g vdd 0 comparator\n")
    (tmp_path / "benches" / "direct.sp").write_text("title\nxdut inp inn clk outp outn vbn vcasc vdd vss comparator\n")
    (tmp_path / "benches" / "nested.sp").write_text("title\n.include cells/top.sp\n")
    (tmp_path / "benches" / "other.sp").write_text("title\nxb in out vdd vss digbuf\n")
    config = tmp_path / "config.toml"
    config.write_text(textwrap.dedent("""
        [[bench]]
        name = "direct"
        deck = "benches/direct.sp"
        [[bench]]
        name = "nested"
        deck = "benches/nested.sp"
        [[bench]]
        name = "other"
        deck = "benches/other.sp"
        [[bench]]
        name = "command"
        command = "true"
    """))
    runs = tmp_path / "runs"
    for run, text in cells_by_run.items():
        folder = runs / "spec" / run
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    return config, runs


def test_every_extracted_run_passes(tmp_path):
    config, runs = project(tmp_path, {"direct/tt": EXTRACTED, "direct/ss_cold": EXTRACTED, "nested/tt": EXTRACTED})
    problems, checked = check(config, runs, tmp_path)
    assert problems == []
    assert checked == 3


def test_a_schematic_comparator_fails(tmp_path):
    config, runs = project(tmp_path, {"direct/tt": EXTRACTED, "nested/tt": SCHEMATIC})
    problems, _ = check(config, runs, tmp_path)
    assert len(problems) == 1 and "nested/tt" in problems[0]


def test_a_bench_without_runs_fails(tmp_path):
    config, runs = project(tmp_path, {"direct/tt": EXTRACTED})
    problems, _ = check(config, runs, tmp_path)
    assert any(problem.startswith("nested:") for problem in problems)


def test_cells_without_a_comparator_fail(tmp_path):
    config, runs = project(tmp_path, {"direct/tt": EXTRACTED, "nested/tt": ".subckt digbuf in out vdd vss\n.ends\n"})
    problems, _ = check(config, runs, tmp_path)
    assert any("no comparator" in problem for problem in problems)
