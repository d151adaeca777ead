from pathlib import Path

import pytest

from benches import cmp_offset_post
from mosnib_meas.offset import RESOLUTION, SPAN, Trial, bisection_trip, logic_level, read_trials, trip_from_trials

CASES = Path(__file__).resolve().parent / "cases" / "offset"


def search(trip, steps=12, span=SPAN):
    """Trials of an ideal comparator that trips at trip, as the deck runs them."""
    low, high = span
    trials = []
    for _ in range(steps):
        target = float(f"{0.5 * (low + high):.6g}")
        decision = int(target > trip)
        trials.append(Trial("search", target, target, 0, decision))
        if decision:
            high = target
        else:
            low = target
    checks = [Trial("check", trip + delta, trip + delta, 0, int(delta > 0)) for delta in (-2e-4, -5e-5, 5e-5, 2e-4)]
    return trials + checks


def record(trials, supply=1.8):
    return [f"{t.kind} {t.target:.6g} {t.applied:.6g} {t.history * supply:.6g} {t.decision * supply:.6g} {supply}"
            for t in trials]


@pytest.mark.parametrize("trip", [3.4512e-3, -2.1003e-3, 0.0, 1.3e-6, -15.9e-3])
def test_trip_within_resolution(trip):
    found, checks = trip_from_trials(search(trip))
    assert found == pytest.approx(trip, abs=RESOLUTION / 2)
    assert len(checks) == 4


def test_record_round_trip():
    trials = read_trials(record(search(1.2345e-3)))
    assert trip_from_trials(trials)[0] == pytest.approx(1.2345e-3, abs=RESOLUTION / 2)


def test_deck_record_of_sample_one(tmp_path):
    text = (CASES / "sample_1.txt").read_text()
    (tmp_path / cmp_offset_post.RECORD).write_text(text)
    assert cmp_offset_post.trip_point_v(tmp_path) == pytest.approx(3.386715e-3, abs=1e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        cmp_offset_post.trip_point_v(tmp_path)


@pytest.mark.parametrize("trip", [16.5e-3, -17e-3])
def test_trip_outside_span_fails(trip):
    with pytest.raises(ValueError):
        bisection_trip([t for t in search(trip) if t.kind == "search"])


def test_short_search_fails():
    with pytest.raises(ValueError):
        bisection_trip([t for t in search(1e-3, steps=10) if t.kind == "search"])


def test_skipped_step_fails():
    trials = [t for t in search(1e-3) if t.kind == "search"]
    del trials[5]
    with pytest.raises(ValueError):
        bisection_trip(trials)


def test_repeated_input_fails():
    # a trial whose input never changed, as when a parameter is not applied
    trials = [t for t in search(1e-3) if t.kind == "search"]
    trials[7] = Trial("search", trials[6].target, trials[6].target, 0, trials[6].decision)
    with pytest.raises(ValueError):
        bisection_trip(trials)


def test_check_against_the_trip_fails():
    trials = search(1e-3)
    trials[-1] = Trial("check", trials[-1].target, trials[-1].applied, 0, 0)
    with pytest.raises(ValueError):
        trip_from_trials(trials)


def test_no_checks_fail():
    with pytest.raises(ValueError):
        trip_from_trials([t for t in search(1e-3) if t.kind == "search"])


@pytest.mark.parametrize("edit", [
    lambda line: line.replace("search", "probe"),
    lambda line: " ".join(line.split()[:5]),
    lambda line: line.rsplit(" ", 1)[0] + " x",
])
def test_bad_lines_fail(edit):
    lines = record(search(1e-3))
    lines[3] = edit(lines[3])
    with pytest.raises(ValueError):
        read_trials(lines)


def test_history_of_one_fails():
    lines = record(search(1e-3))
    fields = lines[2].split()
    fields[3] = "1.8"
    lines[2] = " ".join(fields)
    with pytest.raises(ValueError):
        read_trials(lines)


def test_input_not_applied_fails():
    lines = record(search(1e-3))
    fields = lines[4].split()
    fields[2] = f"{float(fields[1]) + 1e-6:.6g}"
    lines[4] = " ".join(fields)
    with pytest.raises(ValueError):
        read_trials(lines)


@pytest.mark.parametrize("level, bit", [(0.0, 0), (0.1, 0), (1.75, 1)])
def test_logic_levels(level, bit):
    assert logic_level(level, 1.8) == bit


def test_level_between_rails_fails():
    with pytest.raises(ValueError):
        logic_level(0.9, 1.8)
