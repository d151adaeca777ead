"""Hand estimate of the preamp's input-referred noise density.

Per side of the pair, e_n^2 = 8kT/(3 gm1) + 4kT/(R gm1^2) + K/(Cox W L f^EF), and
the differential density is that of both sides added in power.

The flicker coefficient comes from the kit's nfet_01v8 model card, every bin
alike: NOIA = 2.5e42, EF = 0.84, TOXE = 4.148 nm, with fnoimod = 1. In that model the number-fluctuation
term, referred to the gate with the weak-inversion gm/Id, reduces to
K = q^2 kT NOIA / (1e10 Cox), where 1e10 is the model's own unit factor. The model
combines it in parallel with a mobility term, so at moderate inversion the card
gives somewhat less flicker than this K.
"""

import math

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
EPS_OX = 3.9 * 8.8541878128e-12  # F/m

# NFET_01V8 MODEL CARD
NOIA = 2.5e42
EF = 0.84
TOXE = 4.148e-9  # m


def oxide_capacitance(toxe=TOXE):
    """Gate capacitance per area in F/m^2."""
    if toxe <= 0:
        raise ValueError("oxide thickness must be positive")
    return EPS_OX / toxe


def flicker_coefficient(temp_k, noia=NOIA, toxe=TOXE):
    """K of K/(Cox W L f^EF) in V^2 F/m^2."""
    if temp_k <= 0:
        raise ValueError("temperature must be positive kelvin")
    return CHARGE**2 * BOLTZMANN * temp_k * noia / (1e10 * oxide_capacitance(toxe))


def thermal_density_sq(gm, r_load, temp_k):
    """Per-side thermal e_n^2 in V^2/Hz from the pair's gm and the load resistor."""
    if gm <= 0 or r_load <= 0 or temp_k <= 0:
        raise ValueError("gm, load and temperature must be positive")
    four_kt = 4 * BOLTZMANN * temp_k
    return four_kt * 2 / (3 * gm) + four_kt / (r_load * gm**2)


def flicker_density_sq(freq_hz, width_m, length_m, temp_k, noia=NOIA, ef=EF, toxe=TOXE):
    """Per-side flicker e_n^2 in V^2/Hz at freq_hz for a pair device of W x L."""
    if freq_hz <= 0 or width_m <= 0 or length_m <= 0:
        raise ValueError("frequency and device size must be positive")
    cox = oxide_capacitance(toxe)
    return flicker_coefficient(temp_k, noia, toxe) / (cox * width_m * length_m * freq_hz**ef)


def differential_density(freq_hz, gm, r_load, width_m, length_m, temp_k):
    """Hand e_n of the differential pair in V/rtHz (both sides)."""
    per_side = thermal_density_sq(gm, r_load, temp_k) + flicker_density_sq(
        freq_hz, width_m, length_m, temp_k
    )
    return math.sqrt(2 * per_side)
