"""The converter on transistors, and the model with its noise off on the same DC points.

The model takes the sampler's gain and offset and the top-plate attenuation
from the DC decks, and the comparator's offset from the offset deck, all at
this corner and on this run's netlist.
"""

import os
import subprocess

import numpy as np

from benches import command_decks as decks
from benches import cmp_offset_post, convert_post
from mosnib_meas import blockfit

MODEL = decks.MODEL
NAMES = {0: "narrow", 1: "wide"}
REFERENCE_FIGURES = ("vrefp_sink_reset_ua", "vrefp_sink_conv_ua", "vrefn_sink_reset_ua", "vrefn_sink_conv_ua")


# The converter transient beside the block decks that give the model its parameters
BENCHES = {
    "convert": "benches/convert.sp",
    "dc_narrow": "benches/model_dc_narrow.sp",
    "dc_wide": "benches/model_dc_wide.sp",
    "cmp_offset": "benches/cmp_offset.sp",
}


def dc_model_parameters(folders):
    """Sampler gain and offset of each range, and the attenuation, from the DC decks."""
    parameters = {"noise": 0}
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


def model_codes(run, points, parameters):
    """Codes of the model (noise off) at the converter's own DC inputs."""
    if not MODEL.is_file():
        raise decks.DeckError(f"{MODEL}: no such file, run make build")
    inputs = run / "model_points.txt"
    outputs = run / "model_codes.txt"
    with open(inputs, "w") as handle:
        for wide, (vin, _) in points.items():
            for value in vin:
                handle.write(f"{wide} {value:.9g}\n")
    command = [str(MODEL), "+run=points", f"+points={inputs}", f"+codes={outputs}"]
    command += [f"+{name}={value:.9g}" for name, value in parameters.items()]
    with open(run / "model.log", "w") as handle:
        result = subprocess.run(command, cwd=run, stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise decks.DeckError(f"the model exited {result.returncode}, see {run / 'model.log'}")
    codes = {}
    for number, line in enumerate(outputs.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3:
            raise decks.DeckError(f"{outputs}:{number}: expected range, input and code")
        codes[(int(fields[0]), round(float(fields[1]), 7))] = int(fields[2])
    return codes


def compare(points, codes):
    worst = 0
    for wide, (vin, transistor) in points.items():
        for value, code in zip(vin, transistor):
            key = (wide, round(float(f"{value:.9g}"), 7))
            if key not in codes:
                raise decks.DeckError(f"the model gave no code for {NAMES[wide]} {value * 1e3:+.2f} mV")
            difference = codes[key] - int(code)
            worst = max(worst, abs(difference))
            print(f"model {NAMES[wide]:6s} {value * 1e3:+8.1f} mV  transistors {int(code):4d}  "
                  f"model {codes[key]:4d}  difference {difference:+d}")
    return worst


def main():
    try:
        header, netlist, run = decks.environment()
        decks.require_extracted_comparator(netlist)
        logs, folders = decks.run_side_by_side(BENCHES, run, header, netlist, main="convert")
        for name in REFERENCE_FIGURES:
            print(f"{name} = {decks.printed(logs['convert'], name):.4f}")
        os.environ["SIGNOFF_DIR"] = str(run)
        points = convert_post.main()
        parameters = dc_model_parameters(folders)
        worst = compare(points, model_codes(run, points, parameters))
    except (decks.DeckError, ValueError) as error:
        decks.fail(str(error))
    print(f"model_error_lsb = {worst}")


if __name__ == "__main__":
    main()
