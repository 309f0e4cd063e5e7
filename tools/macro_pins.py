#!/usr/bin/env python3

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from hurpi import lef, rst  # noqa: E402

# pin, what connects there, in the datasheet's order
FUNCTIONS = [("ant", "antenna, L_T1 and L_R1"), ("txp", "TX pin, L_T2"), ("txm", "L_T1 to L_T2"),
             ("rxm", "L_R1 to L_R2"), ("rxp", "RX pin, L_R2"), ("tx_en", "mode input"), ("en", "enable input"),
             ("vdd", "supply"), ("vss", "ground, one piece a port")]


# minimum width and spacing of the pin layers, for the reach of a wire from outside
RULES = {"met3": (0.3, 0.3), "met4": (0.3, 0.3), "met5": (1.6, 1.6)}
STEP = 0.5


def page(text, source):
    (width, height), pins = lef.read(text, "hurpi")
    missing = [name for name, _function in FUNCTIONS if name not in pins]
    extra = sorted(set(pins) - {name for name, _function in FUNCTIONS})
    if missing or extra:
        raise lef.LefError(f"pins missing {missing}, unexpected {extra}")
    obstructions = lef.obstructions(text, "hurpi")
    layers = sorted({shape[0] for shapes in pins.values() for shape in shapes})
    unknown = [layer for layer in layers if layer not in RULES]
    if unknown:
        raise lef.LefError(f"pins on layers with no rule for their reach: {unknown}")
    reach = {}
    for layer in layers:
        wire, space = RULES[layer]
        for name, hits in lef.reachable((width, height), pins, obstructions, layer, space + wire / 2, STEP).items():
            reach.setdefault(name, {})[layer] = list(hits)
    enclosed = [name for name in pins if not any(any(hits) for hits in reach[name].values())]
    if enclosed:
        raise lef.LefError(f"no shape of {enclosed} can be reached from outside the macro")
    rows = []
    for name, function in FUNCTIONS:
        for layer, x0, y0, x1, y1 in pins[name]:
            reached = reach[name][layer].pop(0)
            rows.append([name.upper(), function, layer, f"{x0:.2f}", f"{y0:.2f}", f"{x1:.2f}", f"{y1:.2f}",
                         "yes" if reached else "no"])
    table = rst.table(["Pin", "Connects", "Layer", "x0 (um)", "y0 (um)", "x1 (um)", "y1 (um)", "Reached"], rows)
    return (f".. written by tools/macro_pins.py from {source}, the lef abstract that make macro writes\n\n"
            f"The macro is {width:.2f} x {height:.2f} um ({width * height / 1e6:.3f} mm2). Each pin shape is given "
            f"from the macro's lower-left corner. Reached says whether the centre line of a wire of the layer's "
            f"minimum width, kept at the layer's minimum spacing from every obstruction and every other pin, "
            f"gets to the shape on its own layer from outside the macro, on a {STEP} um grid.\n\n{table}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's pin table of the macro, from its lef")
    parser.add_argument("lef", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/macro_pins.rst"))
    args = parser.parse_args(argv)
    try:
        text = args.lef.read_text()
        args.out.write_text(page(text, args.lef.as_posix()))
    except (OSError, lef.LefError) as error:
        print(f"macro_pins: {error}", file=sys.stderr)
        return 1
    print(f"macro_pins: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
