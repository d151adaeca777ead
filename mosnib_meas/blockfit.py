"""Sampler and DAC parameters of the converter's model, from short block simulations."""

import argparse
import sys
from collections import namedtuple

import numpy as np

from .arrays import finite_pair
from .ngspice_io import read_wrdata

LSB_NARROW = 0.8 / 1024
LSB_WIDE = 1.6 / 1024
MID_CODE = 512
TONE_SAMPLES = 16
TONE_BACKOFF = 0.944  # peak of the tone decks' input over full scale, 0.5 dB under
TONE_BIN = 7
SECOND_BIN = 2  # bin 14, seen as the conjugate of bin 2
THIRD_BIN = 5  # bin 21
TONE_DOMINANCE = 10
ALPHA_MAX = 1.02  # no parasitic raises the step; the rest is integration error
DC_COLUMNS = ("range", "vin", "code1", "vx1", "code2", "vx2")

SamplerLine = namedtuple("SamplerLine", "gain offset residual_max")
DcParameters = namedtuple("DcParameters", "alpha gain offset residual_max")


def _range(wide):
    """LSB at the input and the share of the array that samples."""
    if wide not in (0, 1):
        raise ValueError(f"wide must be 0 or 1, got {wide!r}")
    return (LSB_WIDE, 0.5) if wide else (LSB_NARROW, 1.0)


def _codes(codes):
    codes = np.asarray(codes, dtype=float)
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > 1023):
        raise ValueError("codes must be whole numbers from 0 to 1023")
    return codes


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def alpha_from_steps(code1, vx1, code2, vx2):
    """Top-plate attenuation Ctot / (Ctot + Cpar) from DAC steps at fixed input.

    Each row holds Vx at two codes of one held sample. The change per code is
    alpha * LSBn in both ranges, because the wide range samples on half the array
    with twice the LSB. The rows' values are averaged.
    """
    code1, vx1 = finite_pair(code1, vx1, ("code1", "vx1"), 1)
    code2, vx2 = finite_pair(code2, vx2, ("code2", "vx2"), 1)
    if code1.shape != code2.shape:
        raise ValueError("both reads must have one row each")
    code1 = _codes(code1)
    code2 = _codes(code2)
    if np.any(code2 == code1):
        raise ValueError("every row must step the code")

    alphas = (vx2 - vx1) / ((code2 - code1) * LSB_NARROW)
    alpha = float(np.mean(alphas))
    if not 0 < alpha <= ALPHA_MAX:
        raise ValueError(f"alpha {alpha:.4g} is out of (0, {ALPHA_MAX}]: Vx does not follow the code")
    return alpha


def sampler_dc(vin, code, vx, alpha, wide):
    """Gain and offset of the sampler from held DC inputs, and the largest residual.

    The held input of each point is vs = LSB * (code - 512) - Vx / (alpha * k), with
    k = 1 in the narrow range and 1/2 in the wide one. A least-squares line
    vs = offset + gain * vin is fitted; all values are in volts.
    """
    vin, code = finite_pair(vin, code, ("vin", "code"), 3)
    vin, vx = finite_pair(vin, vx, ("vin", "vx"), 3)
    code = _codes(code)
    alpha = _positive(alpha, "alpha")
    lsb, share = _range(wide)
    if np.ptp(vin) == 0:
        raise ValueError("the inputs must differ")

    held = lsb * (code - MID_CODE) - vx / (alpha * share)
    design = np.column_stack((vin, np.ones_like(vin)))
    (gain, offset), *_ = np.linalg.lstsq(design, held, rcond=None)
    if gain <= 0:
        raise ValueError(f"fitted gain {gain:.3g} is not positive: the held input does not follow vin")
    residual = held - (gain * vin + offset)
    return SamplerLine(float(gain), float(offset), float(np.max(np.abs(residual))))


def tone_coefficients(record, amplitude, alpha, wide, phase=None):
    """Offset, gain, c2 and c3 of the sampler from 16 held samples of a coherent tone.

    The tone makes 7 periods in the record, and amplitude is its differential peak at
    the source. The held input is vs = -Vx / (alpha * k) at the first trial, taken as
    vs = offset + gain * v + c2 * v**2 + c3 * v**3. Its second and third harmonics
    fold onto bins 2 and 5; each takes its sign from its phase against twice and
    three times the fundamental's. The fundamental carries 3/4 c3 A^3 and the mean
    c2 A^2 / 2, which are taken out.

    A sign error in Vx reverses c2 and the offset and leaves the gain and c3, so a
    caller that knows the input's cosine phase at the first sample can pass it as
    phase: a fundamental more than a quarter turn away from it then raises.
    """
    record = np.asarray(record, dtype=float)
    if record.shape != (TONE_SAMPLES,):
        raise ValueError(f"need a 1-D record of {TONE_SAMPLES} samples, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("non-finite sample")
    amplitude = _positive(amplitude, "amplitude")
    alpha = _positive(alpha, "alpha")
    _, share = _range(wide)

    held = -record / (alpha * share)
    spectrum = np.fft.fft(held) / TONE_SAMPLES
    fundamental = 2 * spectrum[TONE_BIN]
    second = 2 * np.conj(spectrum[SECOND_BIN])
    third = 2 * spectrum[THIRD_BIN]
    others = 2 * np.abs(np.delete(spectrum[1 : TONE_SAMPLES // 2 + 1], TONE_BIN - 1))
    if abs(fundamental) <= TONE_DOMINANCE * others.max():
        raise ValueError(f"no dominant tone on bin {TONE_BIN}: the record is not the tone")

    angle = np.angle(fundamental)
    if phase is not None:
        turn = np.angle(np.exp(1j * (angle - float(phase))))
        if abs(turn) > np.pi / 2:
            raise ValueError(f"fundamental at {angle:.3f} rad, input at {float(phase):.3f} rad: Vx has the wrong sign")

    second_signed = abs(second) * np.sign(np.real(second * np.exp(-2j * angle)))
    third_signed = abs(third) * np.sign(np.real(third * np.exp(-3j * angle)))
    c2 = 2 * second_signed / amplitude**2
    c3 = 4 * third_signed / amplitude**3
    gain = (abs(fundamental) - 0.75 * c3 * amplitude**3) / amplitude
    offset = np.real(spectrum[0]) - c2 * amplitude**2 / 2
    return {"gain": float(gain), "offset": float(offset), "c2": float(c2), "c3": float(c3)}


def read_tone(path):
    """The held samples that a tone deck writes with wrdata."""
    record = read_wrdata(path, columns=2)[1]
    if record.size != TONE_SAMPLES:
        raise ValueError(f"{path}: {record.size} held samples, expected {TONE_SAMPLES}")
    return record


def read_dc_table(path):
    """Columns range, vin, code1, vx1, code2, vx2 of a DC deck's table, by name."""
    columns = read_wrdata(path, columns=2 * len(DC_COLUMNS))
    table = dict(zip(DC_COLUMNS, columns[1::2]))
    ranges = np.unique(table["range"])
    if ranges.size != 1 or ranges[0] not in (0, 1):
        raise ValueError(f"{path}: the range column must hold one value, 0 or 1")
    table["code1"] = _codes(table["code1"])
    table["code2"] = _codes(table["code2"])
    return table


def dc_parameters(table, wide):
    """alpha, and the sampler's gain, offset and largest residual over both reads."""
    _range(wide)
    if "range" in table and np.any(np.asarray(table["range"]) != wide):
        raise ValueError(f"the table is of range {table['range'][0]:g}, not {wide}")
    alpha = alpha_from_steps(table["code1"], table["vx1"], table["code2"], table["vx2"])
    vin = np.concatenate((table["vin"], table["vin"]))
    code = np.concatenate((table["code1"], table["code2"]))
    vx = np.concatenate((table["vx1"], table["vx2"]))
    return DcParameters(alpha, *sampler_dc(vin, code, vx, alpha, wide))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mosnib_meas.blockfit", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    dc = commands.add_parser("dc", help="alpha, gain and offset from a DC deck's table")
    dc.add_argument("table")
    tone = commands.add_parser("tone", help="gain, offset, c2 and c3 from a tone deck's record")
    tone.add_argument("record")
    tone.add_argument("--amplitude", type=float, required=True, help="differential peak at the source, V")
    tone.add_argument("--alpha", type=float, required=True)
    tone.add_argument("--wide", type=int, choices=(0, 1), required=True)
    options = parser.parse_args(arguments)

    try:
        if options.command == "dc":
            table = read_dc_table(options.table)
            figures = dc_parameters(table, int(table["range"][0]))
            print(f"alpha = {figures.alpha:.6f}")
            print(f"gain = {figures.gain:.6f}")
            print(f"offset_mv = {figures.offset * 1e3:.4f}")
            print(f"residual_max_uv = {figures.residual_max * 1e6:.2f}")
        else:
            figures = tone_coefficients(read_tone(options.record), options.amplitude, options.alpha, options.wide)
            print(f"gain = {figures['gain']:.6f}")
            print(f"offset_mv = {figures['offset'] * 1e3:.4f}")
            print(f"c2 = {figures['c2']:.4e}")
            print(f"c3 = {figures['c3']:.4e}")
    except ValueError as error:
        sys.exit(f"blockfit: {error}")


if __name__ == "__main__":
    main()
