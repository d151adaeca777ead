"""The hand e_n of the preamp against ngspice .noise of the comparator."""

import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from mosnib_meas import hand_noise
from mosnib_meas.ngspice_io import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TEMP_K = 300.15
TOLERANCE = 0.10
PROBES = ("vgs", "vds", "vbs", "vth", "vdsat", "id", "gm", "gmbs", "gds", "rload")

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
foreach name vgs vds vbs vth vdsat id gm gmbs gds
  let value = @m.xdut.x1.xm1a.msky130_fd_pr__nfet_01v8[$name]
  echo "$name = $&value"
end
let rload = (v(vdd) - v(xdut.pn)) / @m.xdut.x1.xm2a.msky130_fd_pr__nfet_01v8[id]
echo "rload = $&rload"
ac dec 10 1k 100meg
let gain = mag(v(xdut.po) - v(xdut.pn))
wrdata {out}/gain.txt gain
noise v(xdut.po, xdut.pn) vdp dec 10 1k 100meg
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
    fingers = int(re.search(r"\bnf=([0-9]+)", line).group(1))
    return width, length, fingers


class Simulated(NamedTuple):
    op: hand_noise.OperatingPoint
    rload: float
    state: hand_noise.ChannelState
    freq: np.ndarray
    input_density: np.ndarray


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

    pattern = r"^(" + "|".join(PROBES) + r") = ([-+0-9.eE]+)$"
    values = {name: float(value) for name, value in re.findall(pattern, run.stdout, re.MULTILINE)}
    if set(values) != set(PROBES):
        raise RuntimeError(f"the operating point lacks {sorted(set(PROBES) - set(values))}")
    op = hand_noise.OperatingPoint(
        values["vgs"], values["vds"], values["vbs"], values["vth"], values["vdsat"],
        values["id"], values["gm"], values["gmbs"], values["gds"],
    )
    width, length, fingers = _pair_size()
    state = hand_noise.channel_state(op, length, width, fingers, TEMP_K)

    freq, gain = read_wrdata(out / "gain.txt", columns=2)
    freq_noise, onoise = read_wrdata(out / "noise.txt", columns=2)
    if not np.allclose(freq, freq_noise):
        raise RuntimeError("ac and noise sweeps differ")
    return Simulated(op, values["rload"], state, freq, onoise / gain)


def _simulated_at(simulated, freq_hz):
    index = int(np.argmin(np.abs(simulated.freq - freq_hz)))
    assert abs(simulated.freq[index] / freq_hz - 1) < 1e-6
    return float(simulated.input_density[index])


def _compare(simulated, freq_hz):
    hand = hand_noise.kit_density(freq_hz, simulated.op, simulated.state, simulated.rload, TEMP_K)
    return hand, _simulated_at(simulated, freq_hz)


# KNOWN ANSWERS
def test_thermal_density_at_the_design_point():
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


def _flat_state(**changes):
    # Vgsteff = 0 leaves beta = rnoia and theta = rnoib.
    values = dict(
        leff=0.5e-6, weff=7e-6, fingers=1, vgsteff=0.0, abulk=1.2, abulk_noise=1.2, mobility=0.03,
        vsat=1e5, vdsat=0.1, vdseff=0.1, nstar=1.5e15, litl=4.3e-8, cox=8.3e-3,
    )
    values.update(changes)
    return hand_noise.ChannelState(**values)


def test_channel_noise_known_answer():
    # gm Vdseff / Id = 1 gives Sid = 4kT gm (rnoia^2 - rnoib^2) = 0.816 x 4kT gm
    op = hand_noise.OperatingPoint(0.8, 0.5, 0.0, 0.7, 0.1, 1e-4, 1e-3, 0.0, 0.0)
    sid = hand_noise.thermal_current_sq(op, _flat_state(), TEMP_K)
    assert sid / (4 * hand_noise.BOLTZMANN * TEMP_K * 1e-3) == pytest.approx(0.816, rel=1e-3)


def test_kit_flicker_follows_the_card_exponent():
    op = hand_noise.OperatingPoint(0.8, 0.5, 0.0, 0.7, 0.1, 1e-4, 1e-3, 0.0, 0.0)
    state = _flat_state(vgsteff=0.05)
    low = hand_noise.flicker_current_sq(1e3, op, state, TEMP_K)
    high = hand_noise.flicker_current_sq(1e4, op, state, TEMP_K)
    assert low / high == pytest.approx(10**hand_noise.EF, rel=1e-9)


@pytest.mark.parametrize(
    "call",
    [
        lambda: hand_noise.thermal_density_sq(0.0, 20e3, TEMP_K),
        lambda: hand_noise.thermal_density_sq(0.5e-3, -1.0, TEMP_K),
        lambda: hand_noise.flicker_density_sq(0.0, 28e-6, 0.5e-6, TEMP_K),
        lambda: hand_noise.flicker_coefficient(-1.0),
        lambda: hand_noise.oxide_capacitance(0.0),
        lambda: hand_noise.flicker_current_sq(
            0.0, hand_noise.OperatingPoint(0.8, 0.5, 0.0, 0.7, 0.1, 1e-4, 1e-3, 0.0, 0.0), _flat_state(), TEMP_K
        ),
        lambda: hand_noise.channel_state(
            hand_noise.OperatingPoint(0.8, 0.5, 0.0, 0.7, 0.1, -1e-4, 1e-3, 0.0, 0.0), 0.5e-6, 28e-6, 4, TEMP_K
        ),
        lambda: hand_noise.channel_state(
            hand_noise.OperatingPoint(0.8, 0.5, 0.0, 0.7, 0.1, 1e-4, 1e-3, 0.0, 0.0), 0.01e-6, 28e-6, 4, TEMP_K
        ),
    ],
)
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


# AGAINST .NOISE
def test_operating_point_is_the_designed_one(simulated):
    assert 0.4e-3 < simulated.op.gm < 0.7e-3
    assert 17e3 < simulated.rload < 23e3


def test_channel_state_reproduces_the_reported_vdsat(simulated):
    assert simulated.state.vdsat == pytest.approx(simulated.op.vdsat, rel=0.01)


def test_hand_en_at_1khz(simulated):
    hand, simulation = _compare(simulated, 1e3)
    assert hand == pytest.approx(simulation, rel=TOLERANCE)


def test_hand_en_at_1mhz(simulated):
    hand, simulation = _compare(simulated, 1e6)
    assert hand == pytest.approx(simulation, rel=TOLERANCE)


def test_hand_en_at_10mhz(simulated):
    hand, simulation = _compare(simulated, 10e6)
    assert hand == pytest.approx(simulation, rel=TOLERANCE)


def test_hand_en_at_100mhz(simulated):
    hand, simulation = _compare(simulated, 100e6)
    assert hand == pytest.approx(simulation, rel=TOLERANCE)


# Each part alone where it dominates, so that a high thermal and a low flicker term
# cannot meet in the middle.
def test_flicker_alone_at_1khz(simulated):
    hand = hand_noise.kit_flicker_density(1e3, simulated.op, simulated.state, TEMP_K)
    assert hand == pytest.approx(_simulated_at(simulated, 1e3), rel=TOLERANCE)


def test_thermal_alone_at_100mhz(simulated):
    hand = hand_noise.kit_thermal_density(simulated.op, simulated.state, simulated.rload, TEMP_K)
    assert hand == pytest.approx(_simulated_at(simulated, 100e6), rel=TOLERANCE)


def test_long_channel_estimate_beside_the_kit(simulated):
    width, length, _ = _pair_size()
    freqs = (1e3, 1e6, 10e6, 100e6)
    print()
    print(hand_noise.report(freqs, simulated.op, simulated.state, simulated.rload, width, length, TEMP_K))
    print("noise_nv " + "  ".join(f"{1e9 * _simulated_at(simulated, freq):.2f}" for freq in freqs))
    # The long-channel thermal term misses the kit's channel noise by about a third.
    estimate = hand_noise.long_channel_density(100e6, simulated.op.gm, simulated.rload, width, length, TEMP_K)
    assert estimate < 0.8 * _simulated_at(simulated, 100e6)
