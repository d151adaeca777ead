import numpy as np
import pytest

from mosnib_meas.spectrum import sfdr_sndr

COUNT = 64
CYCLES = 31


def tone(amplitude=0.4, order=1, phase=0.3):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * order * CYCLES * n / COUNT + phase)


def test_third_harmonic_sets_sfdr():
    result = sfdr_sndr(0.9 + tone() + tone(0.4e-3, 3), CYCLES)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert result["thd_db"] == pytest.approx(-60.0, abs=0.01)


def test_amplitude_ratio_of_two_is_six_db():
    result = sfdr_sndr(tone() + tone(0.8e-3, 2), CYCLES)
    assert result["sfdr_db"] == pytest.approx(53.98, abs=0.01)


def test_largest_spur_wins_in_either_order():
    first = sfdr_sndr(tone() + tone(0.4e-3, 2) + tone(0.1e-3, 3), CYCLES)
    second = sfdr_sndr(tone() + tone(0.1e-3, 2) + tone(0.4e-3, 3), CYCLES)
    assert first["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert second["sfdr_db"] == pytest.approx(60.0, abs=0.01)


def test_sndr_counts_all_spurs():
    result = sfdr_sndr(tone() + tone(0.4e-3, 2) + tone(0.4e-3, 3), CYCLES)
    assert result["sndr_db"] == pytest.approx(60.0 - 10 * np.log10(2), abs=0.01)


def test_signal_rms():
    assert sfdr_sndr(tone(), CYCLES)["signal_rms"] == pytest.approx(0.4 / np.sqrt(2), rel=1e-9)


def test_white_noise_sndr():
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 1e-3, COUNT * 16)
    n = np.arange(COUNT * 16)
    record = 0.4 * np.sin(2 * np.pi * 497 * n / (COUNT * 16)) + noise
    expected = 10 * np.log10(0.08 / np.var(noise))
    assert sfdr_sndr(record, 497)["sndr_db"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize(
    "record, cycles",
    [
        (np.zeros(4), 1),
        (np.full(COUNT, np.nan), CYCLES),
        (np.ones(COUNT), 32),
        (np.ones(COUNT), 30),
        (np.zeros(COUNT), CYCLES),
    ],
)
def test_bad_records_fail(record, cycles):
    with pytest.raises(ValueError):
        sfdr_sndr(record, cycles)
