#!/usr/bin/env python3

import argparse
import pathlib
import re
import sys

NETS = ("en", "tx_en", "gtx", "btx", "grx")
# nets that each extraction must hold
HOLDS = {"hurpi": NETS, "hurpi_core": ("gtx", "btx", "grx"), "hurpi_driver": NETS}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)\w*$")


class WiresError(ValueError):
    pass


# with resistance extracted, a net's pieces are named NET__PIECE
def net_of(node):
    return node.lower().split("__")[0]


def value_of(text, line):
    match = VALUE.match(text.lower())
    if not match:
        raise WiresError(f"unread capacitor value in: {line[:80]}")
    return float(match.group(1)) * SCALE[match.group(2)]


def totals(path, cell):
    """Total capacitance on each net of the one extracted cell, in F: every capacitor that touches it."""
    if not path.is_file():
        raise WiresError(f"{path} is missing")
    text = path.read_text()
    if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
        raise WiresError(f"{path} holds no .subckt {cell}")
    sums = {}
    for line in text.splitlines():
        if line[:1] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise WiresError(f"unread capacitor line in {path}: {line[:80]}")
        value = value_of(words[3], line)
        for net in {net_of(words[1]), net_of(words[2])}:
            sums[net] = sums.get(net, 0.0) + value
    missing = [net for net in HOLDS[cell] if net not in sums]
    if missing:
        raise WiresError(f"{path}: no capacitance on {', '.join(missing)}")
    return sums


def wires(top, core, driver):
    """Capacitance of the top cell's own wiring on each net, in F, and the nets where it came out negative."""
    parts = {name: totals(path, name) for name, path in (("hurpi", top), ("hurpi_core", core),
                                                          ("hurpi_driver", driver))}
    added, negative = {}, []
    for net in NETS:
        value = parts["hurpi"][net] - parts["hurpi_core"].get(net, 0.0) - parts["hurpi_driver"][net]
        # under a hundredth of a femtofarad is rounding
        if value < -1e-17:
            negative.append(net)
        added[net] = value
    return added, negative


def netlist(added, top, core, driver):
    lines = [f"* written by tools/macro_wires.py from Magic's extractions {top} (top cell), {core} (core) and "
             f"{driver} (driver), do not edit",
             ".subckt hurpi_wires en tx_en gtx btx grx vss",
             "",
             "* the top cell's own wiring, its total on each net less the core's and the driver's, lumped to vss"]
    for net in NETS:
        lines.append(f"c_{net} {net} vss {max(added[net], 0.0) * 1e15:.2f}f")
    lines.append(".ends hurpi_wires")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire loads of the macro's top cell")
    parser.add_argument("top", type=pathlib.Path, help="extraction of hurpi")
    parser.add_argument("core", type=pathlib.Path, help="extraction of hurpi_core")
    parser.add_argument("driver", type=pathlib.Path, help="extraction of hurpi_driver")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("cells/hurpi_wires.spice"))
    args = parser.parse_args(argv)

    try:
        added, negative = wires(args.top, args.core, args.driver)
    except WiresError as error:
        raise SystemExit(f"macro_wires: {error}") from None
    # shielding by the top cell's metal can take a little off a net's own total, which is written as zero
    for net in negative:
        print(f"macro_wires: {net} comes out {added[net] * 1e15:.2f} fF, written as 0")
    args.out.write_text(netlist(added, args.top, args.core, args.driver))
    print(f"macro_wires: {args.out}: " + ", ".join(f"{net} {added[net] * 1e15:.1f} fF" for net in NETS))


if __name__ == "__main__":
    sys.exit(main())
