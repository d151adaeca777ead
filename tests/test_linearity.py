import numpy as np
import pytest

from mosnib_meas.linearity import dnl_inl, mim_unit_sigma, transitions

LSB = 0.8 / 1024
STEP = LSB / 16


def ramp(levels):
    """A noise-free quantizer with the given transition levels, on a fine ramp."""
    vin = np.arange(-0.41, 0.41, STEP)
    codes = np.searchsorted(levels[1:], vin, side="right")
    return vin, codes.astype(int)


def ideal_levels():
    return np.concatenate(([np.nan], (np.arange(1, 1024) - 512) * LSB))


def test_ideal_quantizer_has_no_error():
    vin, codes = ramp(ideal_levels())
    dnl, inl = dnl_inl(transitions(vin, codes))
    assert np.nanmax(np.abs(dnl)) < 0.07
    assert np.nanmax(np.abs(inl)) < 0.07


def test_one_wide_code_and_its_neighbour():
    levels = ideal_levels()
    levels[513:] += 0.5 * LSB  # code 512 half an LSB wide
    levels[514:] -= 0.5 * LSB  # and code 513 half an LSB narrow
    vin, codes = ramp(levels)
    dnl, inl = dnl_inl(transitions(vin, codes))
    assert dnl[512] == pytest.approx(0.5, abs=0.07)
    assert dnl[513] == pytest.approx(-0.5, abs=0.07)
    assert inl[513] == pytest.approx(0.5, abs=0.07)
    assert abs(inl[700]) < 0.07


def test_bow_gives_known_inl():
    levels = ideal_levels()
    k = np.arange(1, 1024)
    levels[1:] += 2 * LSB * np.sin(np.pi * (k - 1) / 1022)  # two LSB at mid-scale
    vin, codes = ramp(levels)
    dnl, inl = dnl_inl(transitions(vin, codes))
    assert inl[512] == pytest.approx(2.0, abs=0.08)
    assert np.nanmin(inl) > -0.08


def test_missing_code_reads_minus_one():
    levels = ideal_levels()
    levels[301] = levels[300]  # code 300 vanishes
    vin, codes = ramp(levels)
    dnl, _ = dnl_inl(transitions(vin, codes))
    assert dnl[300] == pytest.approx(-1.0, abs=0.07)


@pytest.mark.parametrize("case", ["falling", "short", "out_of_range", "not_integer", "no_end_code"])
def test_bad_ramps_fail(case):
    vin, codes = ramp(ideal_levels())
    if case == "falling":
        vin = vin[::-1]
    elif case == "short":
        vin, codes = vin[:1000], codes[:1000]
    elif case == "out_of_range":
        codes = codes.copy()
        codes[-1] = 1024
    elif case == "not_integer":
        codes = codes.astype(float)
    elif case == "no_end_code":
        codes = np.minimum(codes, 1022)
    with pytest.raises(ValueError):
        transitions(vin, codes)


def test_falling_code_fails():
    vin, codes = ramp(ideal_levels())
    codes = codes.copy()
    codes[5000] = codes[5000] - 3
    with pytest.raises(ValueError):
        transitions(vin, codes)


# THE KIT'S UNIT MISMATCH
CAPACITOR_MODEL = """\
.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
+ w=1 l=1
.param  wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}
c1 c0  c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
"""


def small_kit(folder, model=CAPACITOR_MODEL, growth="{1.5e-07+corner_factor*0.0}"):
    (folder / "models_capacitors.spice").write_text(model)
    (folder / "models_global.spice").write_text(".param\n+ sw_mm_cmim = 4.000e-03 ;  MIM\n")
    (folder / "parameters_cap_nom.spice").write_text(
        f".param sw_cap_mim_dw = {growth} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n")
    return folder


def test_unit_sigma_of_a_small_kit(tmp_path):
    assert mim_unit_sigma(small_kit(tmp_path), 2.0) == pytest.approx(4e-3 / 2.15)
    assert mim_unit_sigma(small_kit(tmp_path), 9.85) == pytest.approx(4e-4)


@pytest.mark.parametrize("case", ["area_only", "corner_growth"])
def test_other_expressions_fail(tmp_path, case):
    if case == "area_only":
        kit = small_kit(tmp_path, model=CAPACITOR_MODEL.replace("sqrt(wc*lc*mult)", "sqrt(w*l*mult)"))
    else:
        kit = small_kit(tmp_path, growth="{1.5e-07+corner_factor*9.5e-08}")
    with pytest.raises(ValueError):
        mim_unit_sigma(kit, 2.0)
