"""The datasheet's curves, drawn from the run folders of the benches that made them."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mosnib_meas.ngspice_io import read_wrdata  # noqa: E402
from mosnib_meas.noise import input_referred_density  # noqa: E402
from mosnib_meas.spectrum import sfdr_sndr  # noqa: E402

CYCLES = 983
FULL_SCALE = {"narrow": 0.8, "wide": 1.6}
SIZE = (5.6, 3.2)


def spectrum_plot(model_run, out, label):
    figure, axes = plt.subplots(1, 2, figsize=(2 * SIZE[0], SIZE[1]), sharey=True)
    for axis, name in zip(axes, ("narrow", "wide")):
        codes = np.loadtxt(model_run / f"codes_{name}.txt")
        count = codes.size
        window_free = np.abs(np.fft.rfft(codes - codes.mean())) / (count / 2)
        level = 20 * np.log10(np.maximum(window_free / 512, 1e-12))
        frequency = np.arange(level.size) * 500.0 / count
        figures = sfdr_sndr(codes, CYCLES)
        axis.plot(frequency, level, linewidth=0.6)
        axis.set_title(f"{FULL_SCALE[name]} Vpp: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB",
                       fontsize=9)
        axis.set_xlabel("frequency (kHz)")
        axis.set_ylim(-130, 5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dBFS")
    figure.suptitle(f"Model, 2048 conversions of a 240 kHz sine at -0.5 dBFS ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=110)
    plt.close(figure)


def linearity_plot(linearity_run, out):
    table = np.loadtxt(linearity_run / "dnl_inl.txt")
    figure, axes = plt.subplots(2, 2, figsize=(2 * SIZE[0], 1.6 * SIZE[1]), sharex=True)
    for column, (wide, name) in enumerate(((0, "0.8 Vpp"), (1, "1.6 Vpp"))):
        rows = table[(table[:, 0] == wide) & (table[:, 1] == 1)]
        for row, (index, label) in enumerate(((3, "DNL (LSB)"), (4, "INL (LSB)"))):
            axis = axes[row, column]
            axis.plot(rows[:, 2], rows[:, index], linewidth=0.6)
            axis.set_ylabel(label)
            axis.set_ylim(-0.5, 0.5)
            axis.grid(alpha=0.3)
        axes[0, column].set_title(f"{name}, capacitor mismatch seed 1, noise off", fontsize=9)
        axes[1, column].set_xlabel("code")
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=110)
    plt.close(figure)


def noise_plot(cmp_noise_run, out, label):
    freq, gain = read_wrdata(cmp_noise_run / "gain.txt", columns=2)
    _, total = read_wrdata(cmp_noise_run / "noise.txt", columns=2)
    density = input_referred_density(total, gain[0])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(freq, density * 1e9, linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/rtHz, referred by the DC gain")
    axis.set_title(f"Comparator output noise over its DC gain ({label})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "comparator_noise.png", dpi=110)
    plt.close(figure)


def edges(time, signal, threshold, rising=True):
    above = signal > threshold
    index = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])) + 1
    return time[index]


def timing_plot(convert_run, out, label):
    """RST_N's release, and CLK, RANGE, DOUT and DONE around the wide deck's change to the narrow range."""
    columns = read_wrdata(convert_run / "convert_wide" / "timing.txt", columns=12)
    time = columns[0] * 1e6
    names = ("CLK", "RST_N", "RANGE", "DOUT9", "DOUT0", "DONE")
    traces = dict(zip(names, columns[1::2]))
    threshold = 0.5 * float(np.max(traces["CLK"]))
    conversion = 16 * 0.125
    release = edges(time, traces["RST_N"], threshold)[0]
    change = edges(time, traces["RANGE"], threshold, rising=False)[0]
    done = edges(time, traces["DONE"], threshold)
    capture = done[done > change][0]
    earlier = done[done < change][-1]
    first = done[0]
    skipped = not np.any((done > capture + 0.01) & (done < capture + conversion - 0.01))
    if not skipped:
        raise ValueError("the run raised DONE in the first conversion after its range change")
    after_reset = first - release
    shown = ("CLK", "RST_N", "RANGE", "DOUT9", "DOUT0", "DONE")
    row = {name: 1.2 * (len(shown) - 1 - index) for index, name in enumerate(shown)}

    figure, axes = plt.subplots(1, 3, figsize=(2.6 * SIZE[0], 1.4 * SIZE[1]), gridspec_kw={"width_ratios": [2, 3, 2]})
    windows = ((release - 0.5, first + 0.3), (earlier - 0.3, capture + 2.1), (earlier - 0.17, earlier + 0.17))
    for axis, (start, stop) in zip(axes, windows):
        kept = (time >= start) & (time <= stop)
        for name in shown:
            axis.plot(time[kept], traces[name][kept] / (2.2 * threshold) + row[name], linewidth=0.7)
            axis.text(start, row[name] + 0.3, name + " ", ha="right", va="center", fontsize=8)
        axis.set_xlim(start, stop)
        axis.set_ylim(-0.3, row["CLK"] + 1.3)
        axis.set_yticks([])
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3, axis="x")

    # reset release, and the first DONE one conversion later
    reset = axes[0]
    reset.axvline(release, color="tab:red", linewidth=0.8)
    reset.text(release + 0.04, row["RST_N"] + 0.75, f"RST_N released at {release:.3f} us", fontsize=7,
               color="tab:red")
    reset.text(first, row["DONE"] + 0.75, f"first DONE {after_reset:.3f} us later", ha="right", fontsize=7)
    reset.set_title("reset release: no DONE for the first conversion", fontsize=9)

    # RANGE taken at the falling edge of cycle 15, no DONE for the next conversion
    whole = axes[1]
    whole.axvline(capture, color="tab:red", linewidth=0.8)
    whole.text(capture + 0.04, row["RANGE"] + 0.75,
               f"RANGE taken here, {1e3 * (capture - change):.0f} ns after it changed", fontsize=7,
               color="tab:red")
    whole.text(capture + 2.0, row["DONE"] + 0.75, "first conversion in the new range: no DONE", ha="right",
               fontsize=7)
    whole.set_title("a DONE, RANGE changing mid-conversion, the last wide DONE, then none", fontsize=9)

    # DOUT loads half a cycle ahead of DONE
    zoom = axes[2]
    clock = edges(time, traces["CLK"], threshold)
    loaded = clock[clock < earlier][-1]
    zoom.annotate("", xy=(loaded, row["DONE"] + 0.85), xytext=(earlier, row["DONE"] + 0.85),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
    zoom.text(0.5 * (loaded + earlier), row["DONE"] + 0.9, f"CLK rise to DONE {1e3 * (earlier - loaded):.1f} ns",
              ha="center", va="bottom", fontsize=7)
    zoom.set_title("cycle 15: DOUT at the rising edge, DONE at the falling", fontsize=9)
    figure.suptitle(f"Converter timing at 8 MHz, convert bench, transistors and logic ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "timing.png", dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-run", type=Path, required=True, help="a model bench's run folder")
    parser.add_argument("--cmp-noise-run", type=Path, required=True, help="a cmp_noise run folder")
    parser.add_argument("--linearity-run", type=Path, required=True, help="make linearity's folder")
    parser.add_argument("--convert-run", type=Path, required=True, help="a convert bench's run folder")
    parser.add_argument("--label", default="tt", help="the run named in the titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    spectrum_plot(arguments.model_run, arguments.out, arguments.label)
    linearity_plot(arguments.linearity_run, arguments.out)
    noise_plot(arguments.cmp_noise_run, arguments.out, arguments.label)
    timing_plot(arguments.convert_run, arguments.out, arguments.label)


if __name__ == "__main__":
    main()
