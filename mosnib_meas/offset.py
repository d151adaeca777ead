"""Comparator trip point from a bisection of its DC input."""

from dataclasses import dataclass

SPAN = (-16e-3, 16e-3)                 # bracket that the search starts from, V
RESOLUTION = 10e-6                     # widest final bracket, V
SETTLED = 0.1e-6                       # input at the strobe against the one set, V
PRINTED = 1e-5                         # relative rounding of six printed digits


@dataclass
class Trial:
    kind: str                          # "search" or "check"
    target: float                      # input set, inp - inn, V
    applied: float                     # input at the trial strobe, V
    history: int                       # decision of the history strobe
    decision: int


def logic_level(level, supply):
    """0 or 1 from an output level; a level between the rails is no decision."""
    if level < 0.1 * supply:
        return 0
    if level > 0.9 * supply:
        return 1
    raise ValueError(f"output at {level:.4g} V of {supply:.4g} V is no decision")


def read_trials(lines):
    """Trials from the deck's records: kind, input set, input applied, history, decision, supply."""
    trials = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6 or fields[0] not in ("search", "check"):
            raise ValueError(f"line {number}: {line.strip()!r} is no trial record")
        try:
            target, applied, history, decision, supply = map(float, fields[1:])
        except ValueError:
            raise ValueError(f"line {number}: {line.strip()!r} holds a field that is not a number") from None
        if not supply > 0:
            raise ValueError(f"line {number}: supply {supply} V")
        trial = Trial(fields[0], target, applied, logic_level(history, supply), logic_level(decision, supply))
        if trial.history != 0:
            raise ValueError(f"line {number}: the history strobe decided 1, so the trial history differs")
        if abs(trial.applied - trial.target) > SETTLED:
            raise ValueError(f"line {number}: {trial.applied:.6g} V at the strobe for {trial.target:.6g} V set")
        trials.append(trial)
    return trials


def bisection_trip(trials, span=SPAN, resolution=RESOLUTION):
    """Midpoint of the last bracket of a bisection record.

    Each input must be the midpoint of the bracket that the decisions before it
    leave, and both ends of the last bracket must have been decided, so a trip
    point outside the span or a skipped step raises ValueError.
    """
    low, high = span
    low_seen = high_seen = False
    for step, trial in enumerate(trials, start=1):
        middle = 0.5 * (low + high)
        if abs(trial.target - middle) > PRINTED * abs(middle) + 1e-10:
            raise ValueError(f"step {step}: input {trial.target:.6g} V, midpoint of the bracket {middle:.6g} V")
        if trial.decision:
            high, high_seen = trial.target, True
        else:
            low, low_seen = trial.target, True
    if not (low_seen and high_seen):
        raise ValueError(f"the decisions never switch between {span[0]:g} and {span[1]:g} V")
    if high - low > resolution:
        raise ValueError(f"last bracket {1e6 * (high - low):.2f} uV wide, more than {1e6 * resolution:g} uV")
    return 0.5 * (low + high)


def trip_from_trials(trials):
    """Trip point of the search trials, with every check decided as the trip point says."""
    trip = bisection_trip([trial for trial in trials if trial.kind == "search"])
    checks = [trial for trial in trials if trial.kind == "check"]
    if not checks:
        raise ValueError("no check decisions after the search")
    for trial in checks:
        if trial.decision != int(trial.target > trip):
            raise ValueError(f"decided {trial.decision} at {1e3 * trial.target:+.4f} mV, "
                             f"trip point {1e3 * trip:+.4f} mV")
    return trip, checks
