import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.command_decks import DeckError, run_model  # noqa: E402
from mosnib_meas.linearity import dnl_inl, mim_unit_sigma, transitions  # noqa: E402

UNIT_SIDE_UM = 2.0

# An ideal sampler, the typical attenuation and references, and no noise or
# comparator offset, so that only the capacitors move the transitions
IDEAL = {
    "alpha": 0.97, "vref": 0.4, "vos": 0.0, "noise": 0, "sigma_preamp": 0.0, "sigma_latch": 0.0,
    "temp_c": 27.0, "unit_cap": 9.24e-15,
    "gain_narrow": 1.0, "offset_narrow": 0.0, "c2_narrow": 0.0, "c3_narrow": 0.0,
    "gain_wide": 1.0, "offset_wide": 0.0, "c2_wide": 0.0, "c3_wide": 0.0,
}
FULL_SCALE = {0: 0.8, 1: 1.6}
NAMES = {0: "narrow", 1: "wide"}


def ramp(wide, step_lsb):
    lsb = FULL_SCALE[wide] / 1024
    half = FULL_SCALE[wide] / 2 + 2 * lsb
    return np.arange(-half, half, step_lsb * lsb)


def convert(folder, wide, vin, cap_sigma, seed):
    points = folder / f"ramp_{NAMES[wide]}_{seed}.txt"
    codes = folder / f"codes_{NAMES[wide]}_{seed}.txt"
    points.write_text("".join(f"{wide} {value:.9g}\n" for value in vin))
    parameters = {**IDEAL, "cap_sigma": cap_sigma, "seed": seed}
    try:
        run_model(["+run=points", f"+points={points}", f"+codes={codes}"], parameters, folder,
                  folder / f"model_{NAMES[wide]}_{seed}.log", timeout=3600)
    except DeckError as error:
        sys.exit(str(error))
    table = np.loadtxt(codes, ndmin=2)
    if table.shape != (vin.size, 5):
        sys.exit(f"{codes}: {table.shape[0]} codes for {vin.size} points")
    return table[:, 2].astype(int)


def main():
    parser = argparse.ArgumentParser(
        description="DNL and INL of the model with the kit's capacitor mismatch, by a fine noise-free ramp")
    parser.add_argument("--seeds", type=int, default=6)
    parser.add_argument("--step", type=float, default=1 / 32, help="ramp step in LSB")
    parser.add_argument("--out", type=Path, default=ROOT / "build/linearity")
    arguments = parser.parse_args()
    arguments.out = arguments.out.resolve()
    arguments.out.mkdir(parents=True, exist_ok=True)
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set: run make linearity")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
    try:
        cap_sigma = mim_unit_sigma(kit, UNIT_SIDE_UM)
    except (OSError, ValueError) as error:
        sys.exit(f"unit capacitor sigma: {error}")

    rows = []
    curves = []
    for wide in (0, 1):
        vin = ramp(wide, arguments.step)
        for seed in range(1, arguments.seeds + 1):
            codes = convert(arguments.out, wide, vin, cap_sigma, seed)
            dnl, inl = dnl_inl(transitions(vin, codes))
            rows.append((NAMES[wide], seed, np.nanmax(np.abs(dnl)), np.nanmax(np.abs(inl)),
                         np.nanstd(dnl)))
            curves.append(np.column_stack([np.full(1024, wide), np.full(1024, seed), np.arange(1024), dnl, inl]))

    np.savetxt(arguments.out / "dnl_inl.txt", np.vstack(curves), fmt="%.6g",
               header="range seed code dnl_lsb inl_lsb")
    lines = [f"unit capacitor sigma {100 * cap_sigma:.4f} % (the kit's cap_mim_m3_1 at its nominal edge), "
             f"ramp step {arguments.step} LSB, noise off", "",
             "| range | seed | max abs DNL (LSB) | max abs INL (LSB) | DNL rms (LSB) |",
             "|---|---|---|---|---|"]
    lines += [f"| {name} | {seed} | {dnl:.3f} | {inl:.3f} | {rms:.3f} |" for name, seed, dnl, inl, rms in rows]
    for name in NAMES.values():
        worst = [row for row in rows if row[0] == name]
        lines.append(f"| {name} | worst of {len(worst)} | {max(r[2] for r in worst):.3f} | "
                     f"{max(r[3] for r in worst):.3f} | {max(r[4] for r in worst):.3f} |")
    table = "\n".join(lines) + "\n"
    (arguments.out / "table.md").write_text(table)
    print(table)


if __name__ == "__main__":
    main()
