"""Rerun convert's model on a finished convert run with a slip in its parameters."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cmp_offset_post, convert_bench, convert_post  # noqa: E402

SLIPS = {
    "as built": lambda parameters: None,
    "attenuation 0.5": lambda parameters: parameters.update(alpha=0.5),
    "offset sign flipped": lambda parameters: parameters.update(vos=-parameters["vos"]),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="convert's run folder at one corner")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    # the model runs in its own folder, so its file names must not be relative
    arguments.out = arguments.out.resolve()
    folders = {name: arguments.run / name for name in convert_bench.BENCHES}
    points = convert_post.main(folders["convert_wide"], folders["convert_narrow"])
    trip = cmp_offset_post.trip_point_v(folders["cmp_offset"])

    results = []
    for name, slip in SLIPS.items():
        parameters = convert_bench.dc_model_parameters(folders, arguments.run / "header.spice")
        slip(parameters)
        folder = arguments.out / name.replace(" ", "_")
        folder.mkdir(parents=True, exist_ok=True)
        codes = convert_bench.model_codes(folder, points, parameters)
        worst, residue = convert_bench.compare(points, codes, trip, parameters["vos"])
        results.append(f"{name}: model_error_lsb = {worst}, residue_error_mv = {residue * 1e3:.3f}")
    print("\n".join(results))


if __name__ == "__main__":
    main()
