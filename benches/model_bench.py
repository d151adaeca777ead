import re
import subprocess
import sys

from benches import cmp_offset_post
from benches import command_decks as decks
from benches.cmp_noise_post import input_referred_noise
from mosnib_meas import blockfit

CYCLES = 983
SEED = 1
UNITS = 1024                           # per side, the dummy included

# The latch's own noise at its inputs, a hand figure from its input pair's gm and
# integration window (design notes, Model). ngspice has no periodic noise
# analysis, so it is not simulated. The largest of the three corners' figures
# (ff_hot) is used at every corner, and the model refers it through this run's
# preamp gain.
LATCH_NOISE = 0.80e-3

BLOCKS = {
    "tone_narrow": "benches/model_tone_narrow.sp",
    "tone_wide": "benches/model_tone_wide.sp",
    "dc_narrow": "benches/model_dc_narrow.sp",
    "dc_wide": "benches/model_dc_wide.sp",
    "cmp_noise": "benches/cmp_noise.sp",
    "array": "benches/model_ctot.sp",
    "cmp_offset": "benches/cmp_offset.sp",
}
TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def header_temperature(header):
    """The run's temperature in degrees C, from its one .temp line."""
    values = TEMPERATURE.findall(header.read_text())
    if len(values) != 1:
        raise decks.DeckError(f"{header}: {len(values)} .temp lines, expected one")
    return float(values[0])


def corner_parameters(logs, header):
    """Temperature, references, array and comparator figures of this corner that the model takes."""
    ctot = decks.printed(logs["array"], "ctot_pf") * 1e-12
    gain = decks.printed(logs["cmp_noise"], "gain_dc")
    if ctot <= 0 or gain <= 0:
        raise decks.DeckError(f"array capacitance {ctot} F and preamp gain {gain} must be positive")
    return gain, {
        "temp_c": header_temperature(header),
        "vref": decks.header_parameter(header, "vrefp") - decks.header_parameter(header, "vrefn"),
        "unit_cap": ctot / UNITS,
        "cap_sigma": decks.printed(logs["array"], "unit_sigma"),
        "sigma_latch": LATCH_NOISE / gain,
    }


def model_parameters(folders):
    """The model's parameters from this corner's block runs.

    Attenuation, gain and offset come from the DC decks, whose top plates carry
    the comparator. The tone decks leave it off (its input charge is nonlinear
    at the held plates' swing), so their attenuation is about 1 % smaller, and
    their coefficients are scaled to the DC gain, which keeps each harmonic's
    ratio to the fundamental.
    """
    parameters = {"sigma_preamp": input_referred_noise(folders["cmp_noise"])[0]}
    alphas = []
    for wide, name in ((0, "narrow"), (1, "wide")):
        table = blockfit.read_dc_table(folders[f"dc_{name}"] / "dc.txt")
        alpha, gain, offset, _ = blockfit.dc_parameters(table, wide)
        alphas.append(alpha)
        record = blockfit.read_tone(folders[f"tone_{name}"] / "tone.txt")
        amplitude = blockfit.TONE_BACKOFF * (0.4 if wide == 0 else 0.8)
        fit = blockfit.tone_coefficients(record, amplitude, alpha, wide)
        scale = gain / fit["gain"]
        parameters[f"gain_{name}"] = gain
        parameters[f"offset_{name}"] = offset
        parameters[f"c2_{name}"] = fit["c2"] * scale
        parameters[f"c3_{name}"] = fit["c3"] * scale
    parameters["alpha"] = sum(alphas) / len(alphas)
    return parameters


def run_model(run, parameters):
    """The model on a coherent sine in each range; its codes go to the run folder."""
    decks.run_model(["+run=sines", f"+out={run}"], parameters, run, run / "model.log")
    figures = []
    for name in ("narrow", "wide"):
        spectrum = subprocess.run(
            [sys.executable, "-m", "mosnib_meas.codes_spectrum", str(run / f"codes_{name}.txt"),
             "--cycles", str(CYCLES), "--name", name],
            cwd=decks.ROOT, capture_output=True, text=True,
        )
        if spectrum.returncode != 0:
            raise decks.DeckError(f"spectrum of the {name} range: {spectrum.stderr.strip()}")
        figures.append(spectrum.stdout.strip())
    return "\n".join(figures)


def main():
    try:
        header, netlist, run = decks.environment()
        decks.require_extracted_comparator(netlist)
        logs, folders = decks.run_side_by_side(BLOCKS, run, header, netlist)
        gain, corner = corner_parameters(logs, header)
        # The comparator keeps a bit when inp - inn exceeds its trip point, and the
        # model adds vos to that difference.
        vos = -cmp_offset_post.trip_point_v(folders["cmp_offset"])
        parameters = {**model_parameters(folders), **corner, "vos": vos, "noise": 1, "seed": SEED}
        figures = run_model(run, parameters)
    except (decks.DeckError, ValueError) as error:
        decks.fail(str(error))

    print(f"temperature_c = {parameters['temp_c']:g}")
    print(f"ctot_pf = {parameters['unit_cap'] * UNITS * 1e12:.4f}")
    print(f"unit_sigma_pct = {parameters['cap_sigma'] * 100:.4f}")
    print(f"preamp_noise_uv = {parameters['sigma_preamp'] * 1e6:.2f}")
    print(f"preamp_gain = {gain:.4f}")
    print(f"latch_noise_uv = {LATCH_NOISE * 1e6:.0f}")
    print(f"latch_noise_referred_uv = {parameters['sigma_latch'] * 1e6:.2f}")
    print(f"alpha = {parameters['alpha']:.5f}")
    print(f"vref_v = {parameters['vref']:.4f}")
    print(f"comparator_offset_mv = {parameters['vos'] * 1e3:.4f}")
    for name in ("narrow", "wide"):
        print(f"sampler_gain_{name} = {parameters['gain_' + name]:.5f}")
        print(f"sampler_offset_{name}_mv = {parameters['offset_' + name] * 1e3:.4f}")
        print(f"sampler_c2_{name} = {parameters['c2_' + name]:.4g}")
        print(f"sampler_c3_{name} = {parameters['c3_' + name]:.4g}")
    print(figures)


if __name__ == "__main__":
    main()
