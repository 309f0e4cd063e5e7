#!/usr/bin/env python3
"""The selected path's loss after each TX_EN edge from a settle run, as a PNG for the datasheet."""

import argparse
import math
import pathlib
import re
import sys

import matplotlib.pyplot as plt

from hurpi import figures, provenance, settling, wrdata
from plot_common import read_tree, save_png

ROOT = pathlib.Path(__file__).resolve().parents[1]
EDGE = 50e-9
TOLERANCE_DB = 0.5
HOLD = 100e-9
FREQ = 2.45e9
PA_LEVEL = re.compile(r"^vpa_level pa_level 0 (\S+)$", re.MULTILINE)
ANT_LEVEL = re.compile(r"^alter @vant_level\[dc\] = (\S+)$", re.MULTILINE)
PRINTED = re.compile(r"^(settle_\w+_island_v(?:_per_us)?) = (\S+)$", re.MULTILINE)
# direction, its records and its tone source
EDGES = [("receive to transmit, TX to ANT", "tx", PA_LEVEL), ("transmit to receive, ANT to RX", "rx", ANT_LEVEL)]


def incident_amplitude(deck, pattern):
    """Incident peak of an edge's tone, half the open-circuit level that the deck gives its source."""
    levels = [float(value) for value in pattern.findall(deck.read_text()) if float(value) > 0]
    if not levels:
        raise SystemExit(f"{deck}: no level of the tone source, so the incident power is unknown")
    return levels[0] / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="signoff sim folder of settle")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tree", type=pathlib.Path, required=True, help="file naming the tree the run was made from")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "datasheet_settling.png")
    args = parser.parse_args(argv)

    tree = read_tree(args.tree)
    folder = args.run / "spec" / "settle" / args.corner
    kinds = provenance.cells(folder)
    printed = dict(PRINTED.findall((folder / "run.log").read_text()))
    missing = [f"settle_{mode}_island_v{tail}" for mode in ("tx", "rx") for tail in ("", "_per_us")
               if f"settle_{mode}_island_v{tail}" not in printed]
    if missing:
        raise SystemExit(f"{folder}/run.log: {', '.join(missing)} not printed")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    notes = []
    for index, (words, mode, pattern) in enumerate(EDGES):
        incident = incident_amplitude(folder / "run.sp", pattern)
        time, vectors, _ = wrdata.read_wrdata(folder / f"settle_{mode}.txt")
        reference = figures.reference_loss(folder / f"settle_{mode}_reference.txt", TOLERANCE_DB, FREQ, HOLD)
        seconds, _ = figures.settle_stretch(time, vectors[0], EDGE, time[-1], TOLERANCE_DB, FREQ, HOLD, reference)

        # the figures take loss against 1 V, the plot against the incident wave
        centres, amplitude = settling.envelope(time, vectors[0], FREQ, EDGE, time[-1])
        loss = settling.loss_db(amplitude, incident)
        settled = reference + 20 * math.log10(incident)
        after_us = (centres - EDGE) * 1e6
        colour = f"C{index}"
        left.plot(after_us, loss, color=colour, linewidth=1, label=words)
        right.plot(after_us, loss - settled, color=colour, linewidth=1, label=f"{words}, {seconds * 1e6:.3f} us")
        right.axvline(seconds * 1e6, color=colour, linewidth=0.8, linestyle="--")
        notes.append(f"d1 island {float(printed[f'settle_{mode}_island_v']):.3f} V, "
                     f"{float(printed[f'settle_{mode}_island_v_per_us']) * 1e3:.1f} mV/us at the end of the {mode} record")

    left.set_ylim(bottom=0)
    left.set_ylabel("Path loss (dB)", fontsize=8)
    left.set_title("Selected path after the TX_EN edge", fontsize=9)
    right.axhspan(-TOLERANCE_DB, TOLERANCE_DB, color="0.9", zorder=0)
    right.axvline(1.0, color="C3", linewidth=0.8, linestyle=":", label="1 us limit")
    right.set_ylim(-1.5, 3)
    right.set_ylabel("Loss over its settled value (dB)", fontsize=8)
    right.set_title(f"Within {TOLERANCE_DB} dB of the settled loss (shaded)", fontsize=9)
    for axis in (left, right):
        axis.set_xlabel("Time after the TX_EN edge (us)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
        axis.legend(fontsize=7, loc="upper right")

    figure.text(0.01, 0.045, "; ".join(notes) + ".", fontsize=6.5)
    figure.text(0.01, 0.01, f"settle at {args.corner}, {tree}, {provenance.netlist_words(kinds)}. "
                f"0 dBm tone, settled loss from a run held in the target mode. tools/plot_settling.py", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save_png(figure, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
