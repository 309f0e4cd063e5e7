#!/usr/bin/env python3
"""Insertion loss, isolation and return loss of both modes from sp_tx and sp_rx runs, as a PNG for the datasheet."""

import argparse
import pathlib
import sys

import matplotlib.pyplot as plt

from hurpi import provenance, rf, touchstone
from plot_common import read_tree, save_png

ROOT = pathlib.Path(__file__).resolve().parents[1]
ANT, TX, RX = 1, 2, 3
BAND = (2.40, 2.48)
STYLES = {"tt": "-", "ss_hot": "--"}


def curves(matrix, mode):
    """Name, values and limit of each panel's curves in one mode."""
    if mode == "tx":
        loss = [("TX to ANT", rf.insertion_loss_db(matrix, ANT, TX))]
        isolation = [("TX to RX", rf.isolation_db(matrix, TX, RX))]
        match = [("TX", rf.return_loss_db(matrix, TX)), ("ANT", rf.return_loss_db(matrix, ANT))]
    else:
        loss = [("ANT to RX", rf.insertion_loss_db(matrix, RX, ANT))]
        isolation = [("ANT to TX", rf.isolation_db(matrix, ANT, TX))]
        match = [("RX", rf.return_loss_db(matrix, RX)), ("ANT", rf.return_loss_db(matrix, ANT))]
    return loss, isolation, match


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="signoff sim folder of sp_tx and sp_rx")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    parser.add_argument("--tree", type=pathlib.Path, required=True, help="file naming the tree the run was made from")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "datasheet_sparameters.png")
    args = parser.parse_args(argv)

    tree = read_tree(args.tree)
    kinds = provenance.cells(args.run / "spec" / "sp_tx")
    figure, axes = plt.subplots(2, 3, figsize=(9, 5.6), sharex=True)
    titles = ["Insertion loss (dB)", "Isolation (dB)", "Return loss (dB)"]
    limits = [(2.0, "at most"), (30.0, "at least"), (-10.0, "at most")]
    for row, (mode, bench, words) in enumerate([("tx", "sp_tx", "Transmit"), ("rx", "sp_rx", "Receive")]):
        for corner in args.corners:
            path = args.run / "spec" / bench / corner / "hurpi.s3p"
            freq, matrix, _ = touchstone.read_touchstone(path)
            ghz = freq / 1e9
            for column, group in enumerate(curves(matrix, mode)):
                for index, (name, values) in enumerate(group):
                    axes[row, column].plot(ghz, values, STYLES.get(corner, ":"), color=f"C{index}",
                                           label=f"{name}, {corner}")
        for column, axis in enumerate(axes[row]):
            axis.axvspan(*BAND, color="0.92", zorder=0)
            limit = limits[column]
            if mode == "tx" or column != 1:
                axis.axhline(limit[0], color="0.4", linewidth=0.8, linestyle=":")
            axis.set_title(f"{words} mode, {titles[column][:-5].lower()}", fontsize=9)
            axis.tick_params(labelsize=8)
            axis.grid(True, linewidth=0.3)
            axis.legend(fontsize=6.5, loc="best")
        axes[row, 0].set_ylabel("dB", fontsize=8)
    for axis in axes[1]:
        axis.set_xlabel("Frequency (GHz)", fontsize=8)
    figure.text(0.01, 0.005, f"sp_tx and sp_rx at {' and '.join(args.corners)}, {tree}, {provenance.netlist_words(kinds)}."
                f" Band 2.40 to 2.48 GHz shaded, limits dotted. tools/plot_sparameters.py", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    save_png(figure, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
