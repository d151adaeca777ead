import subprocess
import sys

import numpy as np
import pytest

from mosnib_meas.codes_spectrum import codes_spectrum, main, read_codes

RECORD = 2048
CYCLES = 983
AMPLITUDE = 0.944 * 512  # codes, 0.5 dB below full scale


def quantized(extra=0.0, phase=0.2):
    n = np.arange(RECORD)
    analog = AMPLITUDE * np.sin(2 * np.pi * CYCLES * n / RECORD + phase) + extra
    return np.clip(np.floor(analog + 512), 0, 1023).astype(int)


def write(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def test_ideal_quantizer():
    figures = codes_spectrum(quantized(), CYCLES)
    assert figures["signal_dbfs"] == pytest.approx(20 * np.log10(0.944), abs=0.01)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 + 20 * np.log10(0.944), abs=0.4)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02, abs=1e-9)


def test_added_noise_sets_sndr():
    sigma = 2.0  # codes
    noise = np.random.default_rng(11).normal(0, sigma, RECORD)
    figures = codes_spectrum(quantized(noise), CYCLES)
    expected = 10 * np.log10(AMPLITUDE**2 / 2 / (sigma**2 + 1 / 12))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_third_harmonic_sets_sfdr():
    n = np.arange(RECORD)
    harmonic = AMPLITUDE * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * CYCLES * n / RECORD)
    figures = codes_spectrum(quantized(harmonic), CYCLES)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.5)
    quantization = 10 ** (-(6.02 * 10 + 1.76 + 20 * np.log10(0.944)) / 10)
    assert figures["sndr_db"] == pytest.approx(-10 * np.log10(1e-5 + quantization), abs=0.3)


def test_command_prints_named_figures(tmp_path):
    path = write(tmp_path / "codes.txt", quantized())
    result = subprocess.run(
        [sys.executable, "-m", "mosnib_meas.codes_spectrum", str(path), "--cycles", str(CYCLES),
         "--name", "narrow"], capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:3] == ["sndr_narrow_db", "sfdr_narrow_db", "enob_narrow"]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "512\n" * (RECORD - 1),
        "512\n" * (RECORD - 1) + "51x\n",
        "512\n" * (RECORD - 1) + "1024\n",
        "512\n" * (RECORD - 1) + "-1\n",
        "512\n" * (RECORD - 1) + "512.5\n",
    ],
)
def test_bad_files_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_codes(path)
    assert main([str(path), "--cycles", str(CYCLES)]) != 0


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.txt"), "--cycles", str(CYCLES)]) != 0


def test_constant_codes_fail(tmp_path):
    path = write(tmp_path / "codes.txt", [512] * RECORD)
    assert main([str(path), "--cycles", str(CYCLES)]) != 0
