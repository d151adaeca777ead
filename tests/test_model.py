import math
import os
import pathlib
import shutil
import subprocess
from statistics import NormalDist

import numpy as np
import pytest

from benches import command_decks as decks
from benches import model_bench, offset_agree_post
from mosnib_meas.linearity import mim_unit_sigma
from mosnib_meas.offset import read_trials, trip_from_trials

ROOT = pathlib.Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

SAMPLER = {
    "gain_narrow": 0.95, "offset_narrow": 3e-3, "c2_narrow": 0.1,
    "gain_wide": 1.02, "offset_wide": -5e-3, "c3_wide": -0.05,
}
LEVELS = [-0.5, -0.3712, -0.1234, 0.0123, 0.2071, 0.3533, 0.7011, -0.6402, 1.0]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    assert shutil.which("verilator"), "Verilator is needed to build the model"
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["make", "-s", "-f", "mk/model.mk", "model-build", f"MODEL_BUILD={folder}"],
                   cwd=ROOT, check=True, capture_output=True)
    return folder


@pytest.fixture(scope="module")
def model(build):
    return build / "obj" / "Vtb_mosnib"


def simulate(model, *options, **parameters):
    """The model with its options and the typical parameters, some replaced."""
    given = {**decks.read_plusargs(decks.TYPICAL_PLUSARGS), **parameters}
    result = subprocess.run([str(model), *options, *decks.plusargs(given)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "\nchecks = " in result.stdout, result.stdout
    decks.check_echo(result.stdout, given)
    return result.stdout


def ideal(wide, level):
    suffix = "wide" if wide else "narrow"
    vs = (SAMPLER.get(f"offset_{suffix}", 0.0) + SAMPLER.get(f"gain_{suffix}", 1.0) * level
          + SAMPLER.get(f"c2_{suffix}", 0.0) * level**2 + SAMPLER.get(f"c3_{suffix}", 0.0) * level**3)
    position = vs / ((1.6 if wide else 0.8) / 1024) + 512
    return min(max(math.floor(position), 0), 1023), position - math.floor(position)


def test_points_follow_the_sampler(model, tmp_path):
    points = [(wide, level) for wide in (0, 1) for level in LEVELS
              if 0.01 < ideal(wide, level)[1] < 0.99]
    assert len(points) >= 12
    (tmp_path / "points.txt").write_text("".join(f"{wide} {level}\n" for wide, level in points))
    log = simulate(model, "+run=points", f"+points={tmp_path / 'points.txt'}",
                   f"+codes={tmp_path / 'codes.txt'}", noise=0, **SAMPLER)
    assert "failures = 0" in log, log

    rows = [line.split() for line in (tmp_path / "codes.txt").read_text().splitlines()]
    assert len(rows) == len(points)
    for (wide, level), row in zip(points, rows):
        assert int(row[0]) == wide and float(row[1]) == pytest.approx(level)
        assert int(row[2]) == ideal(wide, level)[0], (wide, level)


def sine_codes(model, folder, **parameters):
    folder.mkdir()
    simulate(model, "+run=sines", f"+out={folder}", **parameters)
    return [(folder / f"codes_{name}.txt").read_text() for name in ("narrow", "wide")]


def test_sines_repeat(model, tmp_path):
    quiet = {"cap_sigma": 0, "noise": 0}
    assert sine_codes(model, tmp_path / "a", **quiet) == sine_codes(model, tmp_path / "b", **quiet)

    first = sine_codes(model, tmp_path / "c", seed=5)
    assert first == sine_codes(model, tmp_path / "d", seed=5)
    assert first != sine_codes(model, tmp_path / "e", seed=6)


def convert_points(model, folder, points, **parameters):
    """The model's output rows for (range, input[, code]) points."""
    (folder / "points.txt").write_text("".join(" ".join(str(field) for field in point) + "\n"
                                               for point in points))
    log = simulate(model, "+run=points", f"+points={folder / 'points.txt'}",
                   f"+codes={folder / 'codes.txt'}", **parameters)
    assert "failures = 0" in log, log
    rows = [line.split() for line in (folder / "codes.txt").read_text().splitlines()]
    assert len(rows) == len(points) and all(len(row) == 5 for row in rows)
    return rows


# TOP PLATES AT THE END OF A CONVERSION
def test_top_plates_bracket_the_code(model, tmp_path):
    levels = [(wide, level) for wide in (0, 1) for level in LEVELS if abs(level) < 0.39 * (wide + 1)]
    given = [(wide, level, 100 + 50 * index) for index, (wide, level) in enumerate(levels)]
    rows = convert_points(model, tmp_path, levels + given, noise=0, cap_sigma=0)
    step = 0.97 * 0.8 / 1024  # top-plate LSB at the default attenuation, both ranges

    own = rows[:len(levels)]
    for (wide, level), row in zip(levels, own):
        low, high = float(row[3]), float(row[4])
        assert low < 0.0 <= high, (wide, level, row)
        assert high - low == pytest.approx(step, rel=1e-6)

    for (wide, level, code), row, reference in zip(given, rows[len(levels):], own):
        assert row[2] == reference[2]
        shift = (code - int(reference[2])) * step
        assert float(row[3]) == pytest.approx(float(reference[3]) + shift, abs=1e-9)
        assert float(row[4]) == pytest.approx(float(reference[3]) + shift + step, abs=1e-9)


# NOISE AT A CODE TRANSITION
# The input is held at and around the 511 to 512 transition. A code of 512 or more
# means that the MSB decision, the one in doubt there, came out high, so the share
# of such codes at each level gives the noise by a probit line.
TRANSITION_CASES = {
    "comparator": {"sigma_preamp": 240e-6, "sigma_latch": 180e-6, "unit_cap": 1e-12, "temp_c": 27.0},
    "ktc": {"sigma_preamp": 0.0, "sigma_latch": 0.0, "unit_cap": 0.25e-15, "temp_c": 125.0},
}
REPEATS = 1000
ALPHA = 0.97


def expected_sigma(case):
    ktc = 2 * BOLTZMANN * (case["temp_c"] + 273.15) * ALPHA / (1024 * case["unit_cap"])
    return math.sqrt(case["sigma_preamp"] ** 2 + case["sigma_latch"] ** 2 + ktc) / ALPHA


@pytest.mark.parametrize("name", TRANSITION_CASES)
def test_noise_at_a_transition(model, tmp_path, name):
    case = TRANSITION_CASES[name]
    sigma = expected_sigma(case)
    levels = [k * 0.5 * sigma for k in range(-3, 4)]
    points = [(0, f"{level:.9g}") for level in levels for _ in range(REPEATS)]
    rows = convert_points(model, tmp_path, points, cap_sigma=0, alpha=ALPHA, seed=3, **case)

    codes = np.array([int(row[2]) for row in rows]).reshape(len(levels), REPEATS)
    assert codes.min() >= 509 and codes.max() <= 514
    share = (codes >= 512).mean(axis=1)
    used = (share > 0.01) & (share < 0.99)
    assert used.sum() >= 5, share
    probit = [NormalDist().inv_cdf(value) for value in share[used]]
    slope, intercept = np.polyfit(np.array(levels)[used], probit, 1)
    assert 1 / slope == pytest.approx(sigma, rel=0.1)
    assert abs(intercept / slope) < 0.15 * sigma


def test_no_noise_no_split(model, tmp_path):
    points = [(0, level) for level in (-2e-5, 2e-5) for _ in range(20)]
    rows = convert_points(model, tmp_path, points, noise=0, cap_sigma=0)
    assert [int(row[2]) for row in rows] == [511] * 20 + [512] * 20


# CORNER FIGURES OF THE MODEL BENCH
def test_corner_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param vdd=1.71\n.param vrefp=1.1\n.param vrefn=0.7\n.temp -40\n")
    logs = {"array": "ctot_pf = 11.5\nunit_sigma = 0.0021\n", "cmp_noise": "gain_dc = 10.5\n"}
    gain, corner = model_bench.corner_parameters(logs, header)
    assert gain == 10.5
    assert corner["temp_c"] == -40.0
    assert corner["unit_cap"] * 1024 == pytest.approx(11.5e-12)
    assert corner["cap_sigma"] == 0.0021
    assert corner["sigma_latch"] == pytest.approx(model_bench.LATCH_NOISE / 10.5)
    assert corner["vref"] == pytest.approx(0.4)


@pytest.mark.parametrize("text", ["* tt\n", ".temp 27\n.temp 85\n"])
def test_header_needs_one_temperature(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(decks.DeckError):
        model_bench.header_temperature(header)


def test_missing_capacitance_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vrefp=1.1\n.param vrefn=0.7\n")
    logs = {"array": "model_ctot: no charge measured\nunit_sigma = 0.0021\n", "cmp_noise": "gain_dc = 10.5\n"}
    with pytest.raises(decks.DeckError):
        model_bench.corner_parameters(logs, header)


# PARAMETERS READ
@pytest.mark.parametrize("name", ["alpha", "vos", "cap_sigma", "seed"])
def test_missing_parameter_is_fatal(model, tmp_path, name):
    given = decks.read_plusargs(decks.TYPICAL_PLUSARGS)
    del given[name]
    result = subprocess.run([str(model), "+run=points", f"+points={tmp_path / 'none.txt'}",
                             f"+codes={tmp_path / 'codes.txt'}", *decks.plusargs(given)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert f"missing plusarg +{name}" in result.stdout + result.stderr


def test_echo_of_every_parameter(model, tmp_path):
    (tmp_path / "points.txt").write_text("0 0.1\n")
    log = simulate(model, "+run=points", f"+points={tmp_path / 'points.txt'}", f"+codes={tmp_path / 'codes.txt'}",
                   alpha=0.9612345678, vos=-3.3867e-3, seed=7)
    assert "alpha = 0.961234568\n" in log
    assert "seed = 7\n" in log


@pytest.mark.parametrize("log", [
    "alpha = 0.97\n",                         # vos given but never read
    "alpha = 0.97\nvos = 0.001\n",            # read at another value
    "alpha = 0.97\nvos = 0\nvos = 0\n",       # read twice
])
def test_echo_check_fails(log):
    with pytest.raises(decks.DeckError):
        decks.check_echo(log, {"alpha": 0.97, "vos": 0.0})


def test_echo_within_printed_digits():
    decks.check_echo("alpha = 0.961234568\nseed = 3\n", {"alpha": 0.9612345678, "seed": 3})


# COMPARATOR ALONE
def test_comparator_adds_its_offset(build, tmp_path):
    trip = 3.3867e-3
    inputs = [trip + delta for delta in (-2e-4, -5e-5, -4e-6, 4e-6, 5e-5, 2e-4)] + [0.0, -trip]
    (tmp_path / "inputs.txt").write_text("".join(f"{value:.9g}\n" for value in inputs))
    decks.run_model([f"+inputs={tmp_path / 'inputs.txt'}", f"+decisions={tmp_path / 'decisions.txt'}"],
                    {"vos": -trip}, tmp_path, tmp_path / "comparator.log",
                    binary=build / "comparator" / "Vtb_comparator", timeout=60)
    decisions = [int(line.split()[1]) for line in (tmp_path / "decisions.txt").read_text().splitlines()]
    assert decisions == [0, 0, 0, 1, 1, 1, 0, 0]


def test_agreement_on_the_offset_record(build, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(decks, "COMPARATOR", build / "comparator" / "Vtb_comparator")
    trials = read_trials((ROOT / "tests/cases/offset/sample_1.txt").read_text().splitlines())
    trip, _ = trip_from_trials(trials)
    inputs = [trial.target for trial in trials]
    assert offset_agree_post.compare(trials, offset_agree_post.model_decisions(tmp_path, inputs, trip)) == 0
    # the model given the offset with its sign flipped
    assert offset_agree_post.compare(trials, offset_agree_post.model_decisions(tmp_path, inputs, -trip)) >= 4
    assert "transistors" in capsys.readouterr().out


def test_typical_capacitor_sigma_is_the_kits():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
    typical = decks.read_plusargs(decks.TYPICAL_PLUSARGS)
    assert typical["cap_sigma"] == pytest.approx(mim_unit_sigma(kit, 2.0), rel=1e-3)
