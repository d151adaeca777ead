import numpy as np
import pytest

from mosnib_meas.blockfit import (
    TONE_BACKOFF,
    alpha_from_steps,
    dc_parameters,
    main,
    read_dc_table,
    read_tone,
    sampler_dc,
    tone_coefficients,
)

LSB_NARROW = 0.8 / 1024
ALPHA = 0.968
SAMPLES = np.arange(16)


def held_tone(amplitude, phase, gain, offset, c2, c3):
    v = amplitude * np.cos(2 * np.pi * 7 * SAMPLES / 16 + phase)
    return offset + gain * v + c2 * v**2 + c3 * v**3


def top_plates(held, wide, alpha=ALPHA):
    share = 0.5 if wide else 1.0
    return -alpha * share * held


def dc_table(wide, gain=0.9985, offset=1.2e-3, bow=0.0, alpha=ALPHA):
    lsb = LSB_NARROW * (2 if wide else 1)
    share = 0.5 if wide else 1.0
    vin = np.array([-0.3, -0.15, 0.0, 0.15, 0.3]) * (2 if wide else 1)
    held = offset + gain * vin + bow * vin**2
    code1 = np.round(vin / lsb + 512) - 4
    code2 = code1 + 8
    vx1 = alpha * share * (lsb * (code1 - 512) - held)
    vx2 = alpha * share * (lsb * (code2 - 512) - held)
    return {"range": np.full(5, wide), "vin": vin, "code1": code1, "vx1": vx1, "code2": code2, "vx2": vx2}


def write_pairs(path, columns):
    index = np.arange(len(columns[0]))
    rows = np.column_stack([value for column in columns for value in (index, column)])
    np.savetxt(path, rows)


# TONE
@pytest.mark.parametrize("wide, amplitude", [(0, TONE_BACKOFF * 0.4), (1, TONE_BACKOFF * 0.8)])
@pytest.mark.parametrize(
    "phase, c2, c3",
    [(0.37, 0.02, -0.05), (2.9, -0.013, 0.031), (-2.2, 0.04, 0.007), (-0.8, -0.006, -0.022)],
)
def test_tone_gives_back_the_polynomial(wide, amplitude, phase, c2, c3):
    held = held_tone(amplitude, phase, 0.9973, -2.5e-3, c2, c3)
    figures = tone_coefficients(top_plates(held, wide), amplitude, ALPHA, wide, phase=phase)
    assert figures["gain"] == pytest.approx(0.9973, rel=1e-9)
    assert figures["offset"] == pytest.approx(-2.5e-3, abs=1e-12)
    assert figures["c2"] == pytest.approx(c2, rel=1e-9)
    assert figures["c3"] == pytest.approx(c3, rel=1e-9)


def test_tone_of_a_linear_sampler():
    held = held_tone(0.3776, 1.1, 1.0, 0.0, 0.0, 0.0)
    figures = tone_coefficients(top_plates(held, 0), 0.3776, ALPHA, 0)
    assert figures["gain"] == pytest.approx(1.0, rel=1e-12)
    assert abs(figures["c2"]) < 1e-12
    assert abs(figures["c3"]) < 1e-12
    assert abs(figures["offset"]) < 1e-15


def test_tone_range_halves_or_doubles():
    held = held_tone(0.7552, 0.5, 0.999, 1e-3, 0.01, -0.02)
    record = top_plates(held, 1)
    assert tone_coefficients(record, 0.7552, ALPHA, 1)["gain"] == pytest.approx(0.999, rel=1e-9)
    assert tone_coefficients(record, 0.7552, ALPHA, 0)["gain"] == pytest.approx(0.999 / 2, rel=1e-9)
    assert tone_coefficients(record, 0.7552 / 2, ALPHA, 1)["gain"] == pytest.approx(2 * 0.999, rel=1e-9)


def test_tone_with_vx_reversed():
    held = held_tone(0.3776, 0.9, 0.999, 1e-3, 0.01, -0.02)
    record = -top_plates(held, 0)
    figures = tone_coefficients(record, 0.3776, ALPHA, 0)
    assert figures["c2"] == pytest.approx(-0.01, rel=1e-9)
    assert figures["offset"] == pytest.approx(-1e-3, rel=1e-9)
    assert figures["c3"] == pytest.approx(-0.02, rel=1e-9)
    with pytest.raises(ValueError, match="wrong sign"):
        tone_coefficients(record, 0.3776, ALPHA, 0, phase=0.9)


def noise_record():
    return np.random.default_rng(3).normal(0.0, 0.1, 16)


@pytest.mark.parametrize(
    "record, amplitude, alpha, wide",
    [
        (top_plates(held_tone(0.3776, 0.4, 1, 0, 0, 0), 0)[:15], 0.3776, ALPHA, 0),
        (np.append(top_plates(held_tone(0.3776, 0.4, 1, 0, 0, 0), 0), 0.0), 0.3776, ALPHA, 0),
        (np.where(SAMPLES == 5, np.nan, 0.1), 0.3776, ALPHA, 0),
        (noise_record(), 0.3776, ALPHA, 0),
        (np.linspace(-0.3, 0.3, 16), 0.3776, ALPHA, 0),
        (top_plates(held_tone(0.3776, 0.4, 1, 0, 0, 0), 0), 0.0, ALPHA, 0),
        (top_plates(held_tone(0.3776, 0.4, 1, 0, 0, 0), 0), 0.3776, -ALPHA, 0),
        (top_plates(held_tone(0.3776, 0.4, 1, 0, 0, 0), 0), 0.3776, ALPHA, 2),
    ],
)
def test_tone_bad_inputs_fail(record, amplitude, alpha, wide):
    with pytest.raises(ValueError):
        tone_coefficients(record, amplitude, alpha, wide)


# DC TABLE
@pytest.mark.parametrize("wide", [0, 1])
def test_alpha_from_steps(wide):
    table = dc_table(wide)
    assert alpha_from_steps(table["code1"], table["vx1"], table["code2"], table["vx2"]) == pytest.approx(ALPHA, rel=1e-12)


def test_alpha_averages_the_rows():
    table = dc_table(0)
    vx2 = table["vx2"].copy()
    vx2[0] += 8 * LSB_NARROW * 0.01
    alpha = alpha_from_steps(table["code1"], table["vx1"], table["code2"], vx2)
    assert alpha == pytest.approx(ALPHA + 0.01 / 5, rel=1e-12)


@pytest.mark.parametrize("wide", [0, 1])
def test_sampler_dc_gives_back_gain_and_offset(wide):
    table = dc_table(wide, gain=0.9985, offset=1.2e-3)
    gain, offset, residual = sampler_dc(table["vin"], table["code1"], table["vx1"], ALPHA, wide)
    assert gain == pytest.approx(0.9985, rel=1e-12)
    assert offset == pytest.approx(1.2e-3, rel=1e-9)
    assert residual < 1e-12


def test_sampler_dc_residual_shows_a_bow():
    table = dc_table(0, bow=0.01)
    figures = sampler_dc(table["vin"], table["code1"], table["vx1"], ALPHA, 0)
    # the line takes out the mean of 0.01 * vin**2, 0.45 mV, and leaves that at the ends and the middle
    assert figures.residual_max == pytest.approx(0.45e-3, rel=1e-9)
    assert figures.gain == pytest.approx(0.9985, rel=1e-9)


@pytest.mark.parametrize("wide", [0, 1])
def test_sampler_dc_with_the_wrong_range(wide):
    table = dc_table(wide)
    figures = sampler_dc(table["vin"], table["code1"], table["vx1"], ALPHA, 1 - wide)
    assert abs(figures.gain - 0.9985) > 0.05


def test_sampler_dc_with_vx_reversed():
    table = dc_table(0, offset=1.2e-3)
    figures = sampler_dc(table["vin"], table["code1"], -table["vx1"], ALPHA, 0)
    assert abs(figures.offset - 1.2e-3) > 5e-3


@pytest.mark.parametrize("wide", [0, 1])
def test_dc_parameters_use_both_reads(wide):
    alpha, gain, offset, residual = dc_parameters(dc_table(wide, gain=1.0021, offset=-0.7e-3), wide)
    assert alpha == pytest.approx(ALPHA, rel=1e-12)
    assert gain == pytest.approx(1.0021, rel=1e-12)
    assert offset == pytest.approx(-0.7e-3, rel=1e-9)
    assert residual < 1e-12


def test_dc_parameters_check_the_range():
    with pytest.raises(ValueError):
        dc_parameters(dc_table(1), 0)


@pytest.mark.parametrize(
    "change",
    [
        lambda t: t.update(vx2=t["vx1"] - 0.006),
        lambda t: t.update(code2=t["code1"]),
        lambda t: t.update(code1=t["code1"] + 0.5),
        lambda t: t.update(vx2=t["vx2"][:-1]),
        lambda t: t.update(vx1=np.where(t["vin"] > 0, np.nan, t["vx1"])),
        lambda t: t.update(code2=t["code2"] + 2000),
        lambda t: t.update(vx2=t["vx1"] + 2 * (t["vx2"] - t["vx1"])),
    ],
)
def test_bad_steps_fail(change):
    table = dc_table(0)
    change(table)
    with pytest.raises(ValueError):
        alpha_from_steps(table["code1"], table["vx1"], table["code2"], table["vx2"])


@pytest.mark.parametrize(
    "vin, code, vx, alpha, wide",
    [
        (np.array([0.1, 0.2]), np.array([640, 768]), np.array([0.0, 0.0]), ALPHA, 0),
        (np.zeros(5), np.full(5, 512), np.zeros(5), ALPHA, 0),
        (np.linspace(-0.3, 0.3, 5), np.full(5, 512), np.zeros(4), ALPHA, 0),
        (np.linspace(-0.3, 0.3, 5), np.full(5, 512.5), np.zeros(5), ALPHA, 0),
        (np.linspace(-0.3, 0.3, 5), np.full(5, 512), np.zeros(5), 0.0, 0),
        (np.linspace(-0.3, 0.3, 5), np.full(5, 512), np.zeros(5), ALPHA, -1),
        (np.linspace(-0.3, 0.3, 5), np.full(5, 512), np.linspace(-0.3, 0.3, 5), ALPHA, 0),
    ],
)
def test_sampler_dc_bad_inputs_fail(vin, code, vx, alpha, wide):
    with pytest.raises(ValueError):
        sampler_dc(vin, code, vx, alpha, wide)


# FILES
def test_read_dc_table_and_command_line(tmp_path, capsys):
    table = dc_table(1, gain=0.9991, offset=0.4e-3)
    path = tmp_path / "dc.txt"
    write_pairs(path, [np.ones(5), table["vin"], table["code1"], table["vx1"], table["code2"], table["vx2"]])
    read = read_dc_table(path)
    assert np.all(read["range"] == 1)
    assert np.allclose(read["vx2"], table["vx2"])
    main(["dc", str(path)])
    printed = capsys.readouterr().out
    assert "alpha = 0.968000" in printed
    assert "gain = 0.999100" in printed
    assert "offset_mv = 0.4000" in printed


def test_read_tone_and_command_line(tmp_path, capsys):
    record = top_plates(held_tone(0.7552, 0.3, 0.998, 0.0, 0.0, -0.04), 1)
    path = tmp_path / "tone.txt"
    write_pairs(path, [record])
    assert np.allclose(read_tone(path), record)
    main(["tone", str(path), "--amplitude", "0.7552", "--alpha", str(ALPHA), "--wide", "1"])
    printed = capsys.readouterr().out
    assert "gain = 0.998000" in printed
    assert "c3 = -4.0000e-02" in printed


@pytest.mark.parametrize(
    "text",
    [
        "",
        "0 1 0 0.1 0 512 0 0.001 0 520 0 0.004\n",
        "0 0 0 0.1 0 512 0 0.001 0 520 0 0.004\n1 1 1 0.2 1 640 1 0.001 1 648 1 0.004\n",
        "0 0 0 0.1 0 512 0 0.001 0 520\n",
        "0 0 0 0.1 0 512.5 0 0.001 0 520 0 0.004\n",
        "0 0 0 0.1 0 512 0 abc 0 520 0 0.004\n",
    ],
)
def test_garbled_dc_table_fails(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        table = read_dc_table(path)
        dc_parameters(table, int(table["range"][0]))


def test_short_tone_file_fails(tmp_path):
    path = tmp_path / "tone.txt"
    write_pairs(path, [np.zeros(12)])
    with pytest.raises(ValueError):
        read_tone(path)
    with pytest.raises(ValueError):
        read_tone(tmp_path / "missing.txt")


def test_command_line_error_exits(tmp_path):
    path = tmp_path / "tone.txt"
    write_pairs(path, [np.zeros(16)])
    with pytest.raises(SystemExit):
        main(["tone", str(path), "--amplitude", "0.3776", "--alpha", str(ALPHA), "--wide", "0"])
