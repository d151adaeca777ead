import math
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

SAMPLER = {
    "gain_narrow": 0.95, "offset_narrow": 3e-3, "c2_narrow": 0.1,
    "gain_wide": 1.02, "offset_wide": -5e-3, "c3_wide": -0.05,
}
LEVELS = [-0.5, -0.3712, -0.1234, 0.0123, 0.2071, 0.3533, 0.7011, -0.6402, 1.0]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    assert shutil.which("verilator"), "Verilator is needed to build the model"
    build = tmp_path_factory.mktemp("model")
    subprocess.run(["make", "-s", "-f", "mk/model.mk", "model-build", f"MODEL_BUILD={build}"],
                   cwd=ROOT, check=True, capture_output=True)
    return build / "obj" / "Vtb_mosnib"


def simulate(model, *plusargs):
    result = subprocess.run([str(model), *plusargs], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "\nchecks = " in result.stdout, result.stdout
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
    plusargs = [f"+{name}={value}" for name, value in SAMPLER.items()]
    log = simulate(model, "+run=points", f"+points={tmp_path / 'points.txt'}",
                   f"+codes={tmp_path / 'codes.txt'}", "+noise=0", *plusargs)
    assert "failures = 0" in log, log

    rows = [line.split() for line in (tmp_path / "codes.txt").read_text().splitlines()]
    assert len(rows) == len(points)
    for (wide, level), row in zip(points, rows):
        assert int(row[0]) == wide and float(row[1]) == pytest.approx(level)
        assert int(row[2]) == ideal(wide, level)[0], (wide, level)


def sine_codes(model, folder, *plusargs):
    folder.mkdir()
    simulate(model, "+run=sines", f"+out={folder}", *plusargs)
    return [(folder / f"codes_{name}.txt").read_text() for name in ("narrow", "wide")]


def test_sines_repeat(model, tmp_path):
    quiet = ["+cap_sigma=0", "+noise=0"]
    assert sine_codes(model, tmp_path / "a", *quiet) == sine_codes(model, tmp_path / "b", *quiet)

    first = sine_codes(model, tmp_path / "c", "+seed=5")
    assert first == sine_codes(model, tmp_path / "d", "+seed=5")
    assert first != sine_codes(model, tmp_path / "e", "+seed=6")
