import numpy as np
import pytest

from mosnib_meas.residue import rebuild
from mosnib_meas.spectrum import sfdr_sndr

COUNT = 64
CYCLES = 31
STEP = 0.75e-3
PHASE = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT + 0.3


def held(hd3=1e-4):
    return 0.77 * np.sin(PHASE) + 0.77 * hd3 * np.sin(3 * PHASE)


def converted(signal, step=STEP):
    codes = np.clip(np.floor(signal / step + 512), 0, 1023)
    return step * (codes - 511.5) - signal, codes


def test_rebuilds_the_held_signal():
    signal = held()
    residue, codes = converted(signal)
    rebuilt, step = rebuild(residue, codes, CYCLES)
    assert step == pytest.approx(STEP, rel=1e-9)
    assert np.allclose(rebuilt, signal, atol=1e-12)
    assert sfdr_sndr(rebuilt, CYCLES)["sfdr_db"] == pytest.approx(80.0, abs=0.05)


def test_distortion_does_not_bias_the_step():
    signal = held(hd3=3e-3)
    residue, codes = converted(signal)
    _, step = rebuild(residue, codes, CYCLES)
    assert step == pytest.approx(STEP, rel=1e-6)


def test_a_step_twice_as_large_is_found():
    signal = held()
    residue, codes = converted(signal, step=2 * STEP)
    _, step = rebuild(residue, codes, CYCLES)
    assert step == pytest.approx(2 * STEP, rel=1e-9)


def test_noise_on_the_residue_stays_small():
    rng = np.random.default_rng(7)
    signal = held()
    residue, codes = converted(signal)
    _, step = rebuild(residue + rng.normal(0, 2e-6, COUNT), codes, CYCLES)
    assert step == pytest.approx(STEP, rel=0.02)


@pytest.mark.parametrize(
    "residue, codes, cycles",
    [
        (np.zeros(COUNT), np.full(COUNT, 512.0), CYCLES),
        (np.zeros(COUNT), np.arange(COUNT) + 0.5, CYCLES),
        (np.zeros(COUNT - 1), np.arange(COUNT), CYCLES),
        (np.full(COUNT, np.nan), np.arange(COUNT), CYCLES),
        (np.zeros(COUNT), np.arange(COUNT), 32),
        (np.zeros(COUNT), np.arange(COUNT) + 2000, CYCLES),
    ],
)
def test_bad_inputs_fail(residue, codes, cycles):
    with pytest.raises(ValueError):
        rebuild(residue, codes, cycles)


def test_codes_against_the_tone_fail():
    signal = held()
    residue, codes = converted(signal)
    with pytest.raises(ValueError):
        rebuild(residue, 1023 - codes, CYCLES)
