"""Hand estimate of the preamp's input-referred noise density."""

import math
from typing import NamedTuple

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
EPS_0 = 8.8541878128e-12  # F/m
EPS_SI = 11.7 * EPS_0
EPS_OX = 3.9 * EPS_0

# NFET_01V8 MODEL CARD
# Bin nshort_model.6 of the kit's sky130_fd_pr__nfet_01v8 (L 0.25 to 0.5 um, W 7 to
# 1010 um a finger), which ngspice picks for the pair's l=0.5 w=28 nf=4 and runs as
# BSIM4 version 4.5. Length terms (l prefix) are in metres (binunit 2); the bin has no
# width or cross terms.
CARD = {
    "toxe": 4.148e-9, "tnom": 303.15, "lint": 1.1932e-8, "wint": 2.1859e-8,
    "ndep": 1.7e17, "phin": 0.0, "xj": 1.5e-7, "cit": 0.0,
    "nfactor": 2.78166, "lnfactor": 9.64392e-9, "cdsc": 0.0, "cdscb": 0.0, "cdscd": 0.0054,
    "dvt1": 0.53, "dvt2": -0.032, "minv": 0.0,
    "voff": -0.126992, "lvoff": -3.46877e-9, "voffl": 5.81977e-9,
    "k1": 0.236082, "lk1": 1.18873e-7, "k2": 0.0620882, "lk2": -3.36642e-8,
    "k3b": 0.54, "w0": 0.0, "lpeb": -7.082e-8,
    "a0": 1.5, "ags": 2.36301, "lags": -5.29946e-7, "b0": 0.0, "b1": 0.0,
    "keta": -0.0162619, "lketa": -5.04184e-9, "a2": 0.423855,
    "u0": 0.0291195, "lu0": -2.60238e-9, "ute": -1.93203, "lute": 2.40414e-7,
    "ua": -1.13116e-9, "lua": -2.26689e-16, "ua1": 8.17059e-10, "lua1": 1.45502e-16,
    "ub": 1.9689e-18, "lub": 1.42281e-25, "ub1": -1.59003e-18, "lub1": 1.86047e-25,
    "uc": 8.10855e-11, "luc": 7.92031e-19, "uc1": -1.07601e-10, "luc1": 4.46992e-17,
    "vsat": 92023.1, "lvsat": 0.0103238, "at": 78306.2, "lat": -0.0118454,
    "rdsw": 65.968, "rdswmin": 0.0, "prwg": 0.021507, "prwb": 0.0, "wr": 1.0, "delta": 0.01,
    "rnoia": 0.94, "rnoib": 0.26, "tnoia": 1.5e7, "tnoib": 9.9e6,
    "noia": 2.5e42, "ef": 0.84, "em": 4.1e7, "lintnoi": -1e-7,
}

NOIA = CARD["noia"]
EF = CARD["ef"]
TOXE = CARD["toxe"]


class OperatingPoint(NamedTuple):
    """One device's bias and small-signal values as ngspice reports them (@m...[name])."""

    vgs: float
    vds: float
    vbs: float
    vth: float
    vdsat: float
    drain_current: float
    gm: float
    gmbs: float
    gds: float


class ChannelState(NamedTuple):
    leff: float  # m
    weff: float  # m, one finger
    fingers: int
    vgsteff: float  # V
    abulk: float  # with the keta factor, as in the drain current
    abulk_noise: float  # without it, as the flicker expression reads it
    mobility: float  # effective, m^2/Vs
    vsat: float  # m/s at the temperature
    vdsat: float  # V
    vdseff: float  # V
    nstar: float  # 1/m^2
    litl: float  # m
    cox: float  # F/m^2


def oxide_capacitance(toxe=TOXE):
    """Gate capacitance per area in F/m^2."""
    if toxe <= 0:
        raise ValueError("oxide thickness must be positive")
    return EPS_OX / toxe


def channel_state(op, length_m, width_m, fingers, temp_k, card=CARD):
    """BSIM4 channel quantities of a biased device that ngspice does not report.

    They follow the model's DC equations from the card's bin, with the threshold
    taken from the operating point. The returned vdsat is the model's own and should
    match the reported one, which checks the rest. Two simplifications hold for
    this bias: the body bias is far from the card's vbsc clamp, and poly depletion
    is negligible at ngate = 1e23.
    """
    if length_m <= 0 or width_m <= 0 or fingers < 1 or temp_k <= 0:
        raise ValueError("size, fingers and temperature must be positive")
    if op.drain_current <= 0 or op.vds <= 0 or op.vdsat <= 0:
        raise ValueError("the device must conduct in the forward direction")

    # GEOMETRY AND BINNING
    leff = length_m - 2 * card["lint"]
    weff = width_m / fingers - 2 * card["wint"]
    if leff <= 0 or weff <= 0:
        raise ValueError("the device is smaller than the card's length or width offset")

    def param(name):
        return card[name] + card.get("l" + name, 0.0) / leff

    ratio = temp_k / card["tnom"]
    cox = oxide_capacitance(card["toxe"])
    vtm_nom = BOLTZMANN * card["tnom"] / CHARGE
    vtm = BOLTZMANN * temp_k / CHARGE

    # SURFACE POTENTIAL AND DEPLETION
    gap = 1.16 - 7.02e-4 * card["tnom"] ** 2 / (card["tnom"] + 1108.0)
    intrinsic = 1.45e10 * (card["tnom"] / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * vtm_nom))
    ndep = param("ndep")
    phi = vtm_nom * math.log(ndep / intrinsic) + card["phin"] + 0.4
    xdep0 = math.sqrt(2 * EPS_SI / (CHARGE * ndep * 1e6) * phi)
    cdep0 = math.sqrt(CHARGE * EPS_SI * ndep * 1e6 / (2 * phi))

    limit = 0.95 * phi
    excess = limit - op.vbs - 0.001
    vbseff = limit - 0.5 * (excess + math.sqrt(excess**2 + 0.004 * limit))
    phis = phi - vbseff
    xdep = xdep0 * math.sqrt(phis / phi)
    cdep = EPS_SI / xdep

    # SUBTHRESHOLD SLOPE AND VGSTEFF
    characteristic = math.sqrt(EPS_SI / EPS_OX * card["toxe"] * xdep) * (1 + param("dvt2") * vbseff)
    growth = math.exp(param("dvt1") * leff / characteristic)
    theta0 = growth / ((growth - 1) ** 2 + 2 * growth * 1.713908431e-15)
    coupling = param("cdsc") + param("cdscb") * vbseff + param("cdscd") * op.vds
    slope = 1 + (param("nfactor") * cdep + coupling * theta0 + param("cit")) / cox
    nstar = vtm / CHARGE * (cox + cdep + param("cit"))

    mstar = 0.5 + math.atan(param("minv")) / math.pi
    voff = param("voff") + card["voffl"] / leff
    overdrive = op.vgs - op.vth
    nvt = slope * vtm
    vgsteff = nvt * math.log1p(math.exp(mstar * overdrive / nvt)) / (
        mstar + slope * cox / cdep0 * math.exp((voff - (1 - mstar) * overdrive) / nvt)
    )

    # BULK CHARGE FACTOR
    narrow = card["toxe"] * phi / (weff + param("w0"))
    body = 0.5 * param("k1") * math.sqrt(1 + param("lpeb") / leff) / math.sqrt(phis)
    body += param("k2") - param("k3b") * narrow
    fraction = leff / (leff + 2 * math.sqrt(param("xj") * xdep))
    abulk_noise = 1 + body * (param("a0") * fraction + param("b0") / (weff + param("b1")))
    abulk_noise -= body * param("ags") * param("a0") * fraction**3 * vgsteff
    abulk = abulk_noise / (1 + param("keta") * vbseff)

    # MOBILITY AND VELOCITY SATURATION
    mobility_nom = param("u0") * ratio ** param("ute")
    ua = param("ua") + param("ua1") * (ratio - 1)
    ub = param("ub") + param("ub1") * (ratio - 1)
    uc = param("uc") + param("uc1") * (ratio - 1)
    field = (vgsteff + 2 * op.vth) / card["toxe"]
    mobility = mobility_nom / (1 + field * (ua + uc * vbseff + ub * field))
    vsat = param("vsat") - param("at") * (ratio - 1)
    esat_l = 2 * vsat / mobility * leff

    # VDSAT WITH THE SERIES RESISTANCE
    rds0 = card["rdsw"] / (width_m / fingers * 1e6) ** card["wr"]
    gate_term = 1 / (1 + param("prwg") * vgsteff) + param("prwb") * (math.sqrt(phis) - math.sqrt(phi))
    rds = card["rdswmin"] + 0.5 * rds0 * (gate_term + math.sqrt(gate_term**2 + 0.01))
    wvcox_rds = weff * vsat * cox * rds
    lam = param("a2")
    vgst2vtm = vgsteff + 2 * vtm
    quad_a = 2 * abulk * (abulk * wvcox_rds - 1 + 1 / lam)
    quad_b = vgst2vtm * (2 / lam - 1) + abulk * esat_l + 3 * vgst2vtm * abulk * wvcox_rds
    quad_c = vgst2vtm * (esat_l + 2 * vgst2vtm * wvcox_rds)
    vdsat = (quad_b - math.sqrt(quad_b**2 - 2 * quad_a * quad_c)) / quad_a

    delta = param("delta")
    gap_v = vdsat - op.vds - delta
    root = math.sqrt(gap_v**2 + 4 * delta * vdsat)
    if gap_v < 0:
        vdseff = vdsat * (1 - 2 * delta / (root - gap_v))
    else:
        vdseff = vdsat - 0.5 * (gap_v + root)
    vdseff = min(vdseff, op.vds)

    litl = math.sqrt(3 * param("xj") * card["toxe"])
    return ChannelState(
        leff, weff, int(fingers), vgsteff, abulk, abulk_noise, mobility, vsat, vdsat, vdseff, nstar, litl, cox
    )


def thermal_current_sq(op, state, temp_k, card=CARD):
    """Channel noise current in A^2/Hz of the kit's tnoimod = 1.

    Sid = 4kT (Vdseff/Id) [(beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs + gds)^2],
    with beta = rnoia (1 + tnoia Leff (Vgsteff/EsatL)^2) and theta likewise from rnoib.
    """
    if temp_k <= 0 or op.gm <= 0:
        raise ValueError("temperature and gm must be positive")
    esat_l = 2 * state.vsat / state.mobility * state.leff
    velocity = (state.vgsteff / esat_l) ** 2
    beta = card["rnoia"] * (1 + velocity * card["tnoia"] * state.leff)
    theta = card["rnoib"] * (1 + velocity * card["tnoib"] * state.leff)
    transconductance = op.gm + op.gmbs
    bracket = (beta * transconductance + op.gds) ** 2 - theta**2 * (transconductance + op.gds) ** 2
    return 4 * BOLTZMANN * temp_k * state.vdseff / op.drain_current * bracket


def flicker_current_sq(freq_hz, op, state, temp_k, card=CARD):
    """Flicker noise current in A^2/Hz of the kit's fnoimod = 1.

    The strong-inversion part Ssi (oxide traps along the channel, over Leff - 2
    lintnoi, plus the pinched-off length) and the weak-inversion part Swi combine as
    Ssi Swi / (Ssi + Swi). NOIB and NOIC are zero on this card. The card's lintnoi
    of -0.1 um doubles Leff^2 in Ssi, so leaving it out puts the flicker about
    30 % high.
    """
    if freq_hz <= 0 or temp_k <= 0:
        raise ValueError("frequency and temperature must be positive")
    kt = BOLTZMANN * temp_k
    current = op.drain_current
    power = 1e10 * freq_hz ** card["ef"]
    length = state.leff - 2 * card["lintnoi"]
    width = state.weff * state.fingers
    esat = 2 * state.vsat / state.mobility

    pinch = ((op.vds - state.vdseff) / state.litl + card["em"]) / esat
    pinched_length = max(state.litl * math.log(pinch), 0.0) if pinch > 0 else 0.0
    n0 = state.cox * state.vgsteff / CHARGE
    nl = n0 * (1 - state.abulk / (state.vgsteff + 2 * BOLTZMANN * temp_k / CHARGE) * state.vdseff)

    strong = CHARGE**2 * kt * current * state.mobility / (power * state.abulk_noise * state.cox * length**2)
    strong *= card["noia"] * math.log((n0 + state.nstar) / (nl + state.nstar))
    strong += kt * current**2 * pinched_length * card["noia"] / (power * length**2 * width * (nl + state.nstar) ** 2)
    weak = card["noia"] * kt * current**2 / (power * width * state.leff * state.nstar**2)
    return strong * weak / (strong + weak)


# DIFFERENTIAL DENSITIES
# Each side's noise current is referred to the input by its own gm; the load resistor
# adds 4kT/R at the drain, and both sides add in power.
def kit_thermal_density(op, state, r_load, temp_k):
    """Thermal part of the differential e_n in V/rtHz (channel and load resistor)."""
    if r_load <= 0:
        raise ValueError("the load must be positive")
    per_side = (thermal_current_sq(op, state, temp_k) + 4 * BOLTZMANN * temp_k / r_load) / op.gm**2
    return math.sqrt(2 * per_side)


def kit_flicker_density(freq_hz, op, state, temp_k):
    """Flicker part of the differential e_n in V/rtHz."""
    return math.sqrt(2 * flicker_current_sq(freq_hz, op, state, temp_k)) / op.gm


def kit_density(freq_hz, op, state, r_load, temp_k):
    """Differential e_n in V/rtHz from the kit's own noise expressions."""
    return math.hypot(kit_thermal_density(op, state, r_load, temp_k), kit_flicker_density(freq_hz, op, state, temp_k))


# LONG-CHANNEL ESTIMATE
# The specification's per-side e_n^2 = 8kT/(3 gm1) + 4kT/(R gm1^2) + K/(Cox W L f^EF),
# with K = q^2 kT NOIA / (1e10 Cox), the card's weak-inversion flicker referred by
# the weak-inversion gm/Id.
def flicker_coefficient(temp_k, noia=NOIA, toxe=TOXE):
    """K of K/(Cox W L f^EF) in V^2 F/m^2."""
    if temp_k <= 0:
        raise ValueError("temperature must be positive kelvin")
    return CHARGE**2 * BOLTZMANN * temp_k * noia / (1e10 * oxide_capacitance(toxe))


def thermal_density_sq(gm, r_load, temp_k):
    """Per-side long-channel thermal e_n^2 in V^2/Hz."""
    if gm <= 0 or r_load <= 0 or temp_k <= 0:
        raise ValueError("gm, load and temperature must be positive")
    four_kt = 4 * BOLTZMANN * temp_k
    return four_kt * 2 / (3 * gm) + four_kt / (r_load * gm**2)


def flicker_density_sq(freq_hz, width_m, length_m, temp_k, noia=NOIA, ef=EF, toxe=TOXE):
    """Per-side long-channel flicker e_n^2 in V^2/Hz for a pair device of W x L."""
    if freq_hz <= 0 or width_m <= 0 or length_m <= 0:
        raise ValueError("frequency and device size must be positive")
    cox = oxide_capacitance(toxe)
    return flicker_coefficient(temp_k, noia, toxe) / (cox * width_m * length_m * freq_hz**ef)


def long_channel_density(freq_hz, gm, r_load, width_m, length_m, temp_k):
    """Long-channel e_n of the differential pair in V/rtHz (both sides)."""
    per_side = thermal_density_sq(gm, r_load, temp_k) + flicker_density_sq(freq_hz, width_m, length_m, temp_k)
    return math.sqrt(2 * per_side)


def report(freqs_hz, op, state, r_load, width_m, length_m, temp_k):
    """Table of the kit-expression e_n beside the long-channel estimate, in nV/rtHz."""
    lines = ["frequency_hz  kit_nv  kit_thermal_nv  kit_flicker_nv  long_channel_nv"]
    for freq in freqs_hz:
        lines.append(
            f"{freq:12.4g}  {1e9 * kit_density(freq, op, state, r_load, temp_k):6.2f}"
            f"  {1e9 * kit_thermal_density(op, state, r_load, temp_k):14.2f}"
            f"  {1e9 * kit_flicker_density(freq, op, state, temp_k):14.2f}"
            f"  {1e9 * long_channel_density(freq, op.gm, r_load, width_m, length_m, temp_k):15.2f}"
        )
    return "\n".join(lines)
