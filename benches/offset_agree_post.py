"""Decisions of the model's comparator against the transistors' on the offset deck's own trials."""

import os
from pathlib import Path

from benches import cmp_offset_post
from benches import command_decks as decks
from mosnib_meas.offset import trip_from_trials


def model_decisions(run, inputs, trip):
    """Decisions of the model's comparator, noise off, given vos = -trip, on inputs inp - inn."""
    given = run / "model_inputs.txt"
    taken = run / "model_decisions.txt"
    given.write_text("".join(f"{value:.9g}\n" for value in inputs))
    decks.run_model([f"+inputs={given}", f"+decisions={taken}"], {"vos": -trip}, run,
                    run / "model_comparator.log", binary=decks.COMPARATOR, timeout=60)
    rows = [line.split() for line in taken.read_text().splitlines()]
    if len(rows) != len(inputs) or any(len(row) != 2 or row[1] not in ("0", "1") for row in rows):
        raise decks.DeckError(f"{taken}: expected {len(inputs)} lines of an input and a decision")
    for value, row in zip(inputs, rows):
        if abs(float(row[0]) - value) > 1e-8 * abs(value) + 1e-15:
            raise decks.DeckError(f"{taken}: decision for {row[0]} V where {value:.9g} V was given")
    return [int(row[1]) for row in rows]


def compare(trials, decisions):
    """Number of trials that the model decides otherwise, each printed."""
    count = 0
    for trial, decision in zip(trials, decisions, strict=True):
        count += decision != trial.decision
        print(f"{trial.kind:6s} {1e3 * trial.target:+9.5f} mV  transistors {trial.decision}  model {decision}")
    return count


def main():
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        trials = cmp_offset_post.trials(run)
        trip, _ = trip_from_trials(trials)
        decisions = model_decisions(run, [trial.target for trial in trials], trip)
    except (decks.DeckError, ValueError) as error:
        decks.fail(str(error))
    print(f"trip_mv = {1e3 * trip:.4f}")
    print(f"disagreements = {compare(trials, decisions)}")
    print(f"offset_abs_mv = {1e3 * abs(trip):.4f}")


if __name__ == "__main__":
    main()
