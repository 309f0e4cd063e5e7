#!/usr/bin/env python3
"""Transmit gain and TX device peaks against input power from a p1db run, as a PNG for the datasheet."""

import argparse
import pathlib
import sys

import matplotlib.pyplot as plt
import numpy as np

from hurpi import compression, figures, provenance, ratings
from plot_common import read_tree, save_png

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP = 120e-9
SETTLE = 25e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="signoff sim folder of p1db")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tree", type=pathlib.Path, required=True, help="file naming the tree the run was made from")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "datasheet_compression.png")
    args = parser.parse_args(argv)

    tree = read_tree(args.tree)
    folder = args.run / "spec" / "p1db" / args.corner
    kinds = provenance.cells(folder)
    pin, pout = figures.power_steps(folder / "p1db.txt", STEP)
    gain = np.subtract(pout, pin)
    small_signal = float(np.mean(gain[:3]))
    try:
        p1db = compression.input_p1db(pin, pout)
        words = f"1 dB point at {p1db:.1f} dBm"
    except compression.NotCompressed:
        p1db = None
        words = f"1 dB point above the sweep: gain down {small_signal - gain[-1]:.3f} dB at {pin[-1]:.0f} dBm"
    device_pin, vgc, vds = ratings.step_peaks(folder / "p1db_devices.txt", STEP, SETTLE)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    left.plot(pin, gain, "o-", color="C0", label="gain, TX to ANT")
    left.axhline(small_signal, color="0.5", linewidth=0.8, linestyle="--", label="small-signal gain")
    left.axhline(small_signal - 1, color="C3", linewidth=0.8, linestyle=":", label="1 dB below it")
    if p1db is None:
        left.annotate(f"P1dB above {pin[-1]:.0f} dBm", xy=(pin[-1], small_signal - 1), xytext=(pin[-1] - 9, small_signal - 0.75),
                      arrowprops={"arrowstyle": "->", "color": "C3"}, fontsize=8, color="C3")
    else:
        left.axvline(p1db, color="C3", linewidth=0.8)
    left.set_ylim(small_signal - 1.3, small_signal + 0.3)
    left.set_xlabel("Available input power at TX (dBm)", fontsize=8)
    left.set_ylabel("Gain (dB)", fontsize=8)
    left.set_title(words, fontsize=9)

    right.plot(device_pin, vgc, "o-", color="C0", label="gate to channel")
    right.plot(device_pin, vds, "s-", color="C1", label="drain to source")
    right.axhline(ratings.RATING_V, color="C3", linewidth=0.8, linestyle=":", label=f"{ratings.RATING_V} V rating")
    for peaks, colour in ((vgc, "C0"), (vds, "C1")):
        crossing = ratings.crossing_dbm(device_pin, peaks)
        if crossing is not None:
            right.axvline(crossing, color=colour, linewidth=0.6, linestyle="--")
    right.set_xlabel("Available input power at TX (dBm)", fontsize=8)
    right.set_ylabel("Largest peak of any TX device (V)", fontsize=8)
    right.set_title("TX device voltages", fontsize=9)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
        axis.legend(fontsize=7, loc="upper left" if axis is right else "lower left")

    figure.text(0.01, 0.01, f"p1db at {args.corner}, {tree}, {provenance.netlist_words(kinds)}. "
                f"Steps of {STEP * 1e9:.0f} ns at 2.45 GHz. tools/plot_compression.py", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save_png(figure, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
