"""The hand e_n of the preamp against ngspice .noise of the comparator."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mosnib_meas import hand_noise
from mosnib_meas.ngspice_io import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TEMP_K = 300.15
TOLERANCE = 0.25

DECK = """hand e_n check of the preamp
.lib {lib} tt
.include cells/bias.sp
.include cells/digbuf.sp
.include cells/comparator.sp
.temp 27

vvdd vdd 0 1.8
vvss vss 0 0
vref vrefsrc 0 1.1
rref vrefsrc vrefp 10
cref vrefp 0 1n

vtop topcm 0 1.1
vdp srcp topcm dc 0 ac 0.5
vdn srcn topcm dc 0 ac -0.5
rsp srcp inp 100 noisy=0
rsn srcn inn 100 noisy=0

vclk clksrc 0 0
xclkbuf clksrc clk vdd vss digbuf
xbias vbn vcasc vrefp vdd vss bias
xdut inp inn clk outp outn vbn vcasc vdd vss comparator

.control
set num_threads=1
op
let gm = @m.xdut.x1.xm1a.msky130_fd_pr__nfet_01v8[gm]
let rload = (v(vdd) - v(xdut.pn)) / @m.xdut.x1.xm2a.msky130_fd_pr__nfet_01v8[id]
echo "gm = $&gm"
echo "rload = $&rload"
ac dec 10 1meg 100meg
let gain = mag(v(xdut.po) - v(xdut.pn))
wrdata {out}/gain.txt gain
noise v(xdut.po, xdut.pn) vdp dec 10 1meg 100meg
setplot previous
wrdata {out}/noise.txt onoise_spectrum
.endc
.end
"""


def _pair_size():
    text = (ROOT / "cells" / "preamp.sp").read_text()
    line = next(row for row in text.splitlines() if row.startswith("xm1a "))
    width = float(re.search(r"\bw=([0-9.]+)", line).group(1)) * 1e-6
    length = float(re.search(r"\bl=([0-9.]+)", line).group(1)) * 1e-6
    return width, length


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise RuntimeError(f"{lib}: no such file")

    out = tmp_path_factory.mktemp("hand_noise")
    (out / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset num_threads=1\nset sourcepath = ( {ROOT} )\n"
    )
    (out / "deck.sp").write_text(DECK.format(lib=lib, out=out))
    run = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=out, capture_output=True, text=True, timeout=120
    )
    if run.returncode != 0:
        raise RuntimeError(run.stdout[-2000:] + run.stderr[-2000:])

    values = dict(re.findall(r"^(gm|rload) = ([-+0-9.eE]+)$", run.stdout, re.MULTILINE))
    if set(values) != {"gm", "rload"}:
        raise RuntimeError("the operating point gave no gm or load")
    freq, gain = read_wrdata(out / "gain.txt", columns=2)
    freq_noise, onoise = read_wrdata(out / "noise.txt", columns=2)
    if not np.allclose(freq, freq_noise):
        raise RuntimeError("ac and noise sweeps differ")
    return float(values["gm"]), float(values["rload"]), freq, onoise / gain


def _compare(simulated, freq_hz):
    gm, rload, freq, input_density = simulated
    width, length = _pair_size()
    hand = hand_noise.differential_density(freq_hz, gm, rload, width, length, TEMP_K)
    index = int(np.argmin(np.abs(freq - freq_hz)))
    assert abs(freq[index] / freq_hz - 1) < 1e-6
    return hand, float(input_density[index])


# KNOWN ANSWERS
def test_thermal_density_of_the_plan():
    # gm1 = 0.5 mS and R = 20 kOhm give 7.1 nV/rtHz differential.
    density = math.sqrt(2 * hand_noise.thermal_density_sq(0.5e-3, 20e3, TEMP_K))
    assert density == pytest.approx(7.1e-9, rel=0.02)


def test_flicker_falls_with_area_and_frequency():
    base = hand_noise.flicker_density_sq(1e6, 28e-6, 0.5e-6, TEMP_K)
    assert hand_noise.flicker_density_sq(1e6, 56e-6, 0.5e-6, TEMP_K) == pytest.approx(base / 2)
    ratio = base / hand_noise.flicker_density_sq(10e6, 28e-6, 0.5e-6, TEMP_K)
    assert ratio == pytest.approx(10**hand_noise.EF)


def test_flicker_coefficient_value():
    # q^2 kT NOIA / (1e10 Cox) with Cox = 8.32 mF/m^2 at 300 K
    assert hand_noise.flicker_coefficient(TEMP_K) == pytest.approx(3.19e-24, rel=0.01)


@pytest.mark.parametrize(
    "call",
    [
        lambda: hand_noise.thermal_density_sq(0.0, 20e3, TEMP_K),
        lambda: hand_noise.thermal_density_sq(0.5e-3, -1.0, TEMP_K),
        lambda: hand_noise.flicker_density_sq(0.0, 28e-6, 0.5e-6, TEMP_K),
        lambda: hand_noise.flicker_coefficient(-1.0),
        lambda: hand_noise.oxide_capacitance(0.0),
    ],
)
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


# AGAINST .NOISE
def test_operating_point_is_the_designed_one(simulated):
    gm, rload, _, _ = simulated
    assert 0.4e-3 < gm < 0.7e-3
    assert 17e3 < rload < 23e3


def test_hand_en_at_1mhz(simulated):
    hand, simulation = _compare(simulated, 1e6)
    assert hand == pytest.approx(simulation, rel=TOLERANCE)


# A listed miss: the kit's nfet_01v8 uses tnoimod = 1, whose channel noise at the
# pair's bias is about 2.4 times 8kT/(3 gm1) in power, so above the flicker corner
# the hand e_n reads about 30 % below .noise.
@pytest.mark.xfail(strict=True, reason="kit thermal noise model exceeds 8kT/(3 gm1)")
def test_hand_en_at_100mhz(simulated):
    hand, simulation = _compare(simulated, 100e6)
    assert hand == pytest.approx(simulation, rel=TOLERANCE)
