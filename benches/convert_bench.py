"""The converter on transistors, and the model with its noise off on the same DC points.

The model takes the sampler's gain and offset and the top-plate attenuation
from the DC decks, and the comparator's offset from the offset deck, all at
this corner and on this run's netlist.
"""

import numpy as np

from benches import command_decks as decks
from benches import cmp_offset_post, convert_post, model_bench
from mosnib_meas import blockfit

NAMES = {0: "narrow", 1: "wide"}
PINS = ("vrefp", "vrefn")
UNIT_CAP = 9.24e-15

# The converter's two transients, longest first, beside the block decks that give
# the model its parameters
BENCHES = {
    "convert_wide": "benches/convert_wide.sp",
    "convert_narrow": "benches/convert_narrow.sp",
    "cmp_offset": "benches/cmp_offset.sp",
    "dc_narrow": "benches/model_dc_narrow.sp",
    "dc_wide": "benches/model_dc_wide.sp",
}


def dc_model_parameters(folders, header):
    """Every model parameter: the DC decks' sampler and attenuation, the offset deck's trip point."""
    # The transistor decks run the kit's nominal capacitors and no noise. With
    # noise off the unit capacitor enters nothing but kT/C, and the DC points
    # take the sampler's straight-line fit, whose residual is printed.
    parameters = {
        "noise": 0, "cap_sigma": 0, "sigma_preamp": 0.0, "sigma_latch": 0.0, "unit_cap": UNIT_CAP, "seed": 1,
        "c2_narrow": 0.0, "c3_narrow": 0.0, "c2_wide": 0.0, "c3_wide": 0.0,
        "temp_c": model_bench.header_temperature(header),
        "vref": decks.header_parameter(header, "vrefp") - decks.header_parameter(header, "vrefn"),
    }
    alphas = []
    for wide, name in NAMES.items():
        table = blockfit.read_dc_table(folders[f"dc_{name}"] / "dc.txt")
        alpha, gain, offset, residual = blockfit.dc_parameters(table, wide)
        alphas.append(alpha)
        parameters[f"gain_{name}"] = gain
        parameters[f"offset_{name}"] = offset
        print(f"sampler_gain_{name} = {gain:.5f}")
        print(f"sampler_offset_{name}_mv = {offset * 1e3:.3f}")
        print(f"sampler_dc_residual_{name}_mv = {residual * 1e3:.3f}")
    parameters["alpha"] = float(np.mean(alphas))
    print(f"alpha = {parameters['alpha']:.5f}")

    # The comparator keeps a bit when inp - inn, the N top plate less the P one,
    # exceeds its trip point, and the model adds vos to that difference.
    parameters["vos"] = -cmp_offset_post.trip_point_v(folders["cmp_offset"])
    print(f"comparator_offset_mv = {parameters['vos'] * 1e3:.4f}")
    return parameters


def reference_currents(logs):
    """Reference pin currents: under reset from the wide deck, converting over both decks' windows."""
    windows = [decks.printed(logs[name], "conv_window_us") for name in ("convert_wide", "convert_narrow")]
    for pin in PINS:
        reset = decks.printed(logs["convert_wide"], f"{pin}_sink_reset_ua")
        converting = [decks.printed(logs[name], f"{pin}_sink_conv_ua") for name in ("convert_wide", "convert_narrow")]
        print(f"{pin}_sink_reset_ua = {reset:.4f}")
        print(f"{pin}_sink_conv_ua = {np.dot(converting, windows) / sum(windows):.4f}")


def model_codes(run, points, parameters):
    """Codes and top plates of the model (noise off) at the converter's own DC inputs.

    Each point goes with the code that the transistors gave, so the model's top
    plates are read with its drivers at that code.
    """
    inputs = run / "model_points.txt"
    outputs = run / "model_codes.txt"
    with open(inputs, "w") as handle:
        for wide, (vin, transistor, _) in points.items():
            for value, code in zip(vin, transistor):
                handle.write(f"{wide} {value:.9g} {int(code)}\n")
    decks.run_model(["+run=points", f"+points={inputs}", f"+codes={outputs}"], parameters, run, run / "model.log")
    codes = {}
    for number, line in enumerate(outputs.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 5:
            raise decks.DeckError(f"{outputs}:{number}: expected range, input, code and two top plates")
        # the model prints the P top plate less the N one, the residue here is N less P
        codes[(int(fields[0]), round(float(fields[1]), 7))] = (int(fields[2]), -float(fields[3]))
    return codes


def compare(points, codes, trip, vos):
    """Largest code difference (LSB) and residue difference at the same code (volts).

    Each residue is taken as its own comparator sees it: the transistors' top
    plates less the trip point of the offset deck, the model's plus the offset
    that it was given, so a sign slip in the offset's path shows as twice the offset.
    """
    worst = 0
    worst_residue = 0.0
    for wide, (vin, transistor, residues) in points.items():
        for value, code, residue in zip(vin, transistor, residues):
            key = (wide, round(float(f"{value:.9g}"), 7))
            if key not in codes:
                raise decks.DeckError(f"the model gave no code for {NAMES[wide]} {value * 1e3:+.2f} mV")
            model_code, model_residue = codes[key]
            difference = model_code - int(code)
            worst = max(worst, abs(difference))
            worst_residue = max(worst_residue, abs((residue - trip) - (model_residue + vos)))
            print(f"model {NAMES[wide]:6s} {value * 1e3:+8.1f} mV  transistors {int(code):4d}  "
                  f"model {model_code:4d}  difference {difference:+d}  "
                  f"residue {residue * 1e3:+7.3f} mV  model {model_residue * 1e3:+7.3f} mV")
    return worst, worst_residue


def main():
    try:
        header, netlist, run = decks.environment()
        decks.require_extracted_comparator(netlist)
        logs, folders = decks.run_side_by_side(BENCHES, run, header, netlist)
        reference_currents(logs)
        points = convert_post.main(folders["convert_wide"], folders["convert_narrow"])
        parameters = dc_model_parameters(folders, header)
        trip = cmp_offset_post.trip_point_v(folders["cmp_offset"])
        codes = model_codes(run, points, parameters)
        worst, worst_residue = compare(points, codes, trip, parameters["vos"])
    except (decks.DeckError, ValueError) as error:
        decks.fail(str(error))
    print(f"model_error_lsb = {worst}")
    print(f"residue_error_mv = {worst_residue * 1e3:.3f}")


if __name__ == "__main__":
    main()
