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
    """Capacitance of the one extracted cell in F: on each net every capacitor that touches it, and between
    each pair of the driver's nets."""
    if not path.is_file():
        raise WiresError(f"{path} is missing")
    text = path.read_text()
    if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
        raise WiresError(f"{path} holds no .subckt {cell}")
    sums, pairs = {}, {}
    for line in text.splitlines():
        if line[:1] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise WiresError(f"unread capacitor line in {path}: {line[:80]}")
        value = value_of(words[3], line)
        ends = {net_of(words[1]), net_of(words[2])}
        for net in ends:
            sums[net] = sums.get(net, 0.0) + value
        if len(ends) == 2 and ends <= set(NETS):
            pair = tuple(sorted(ends, key=NETS.index))
            pairs[pair] = pairs.get(pair, 0.0) + value
    missing = [net for net in HOLDS[cell] if net not in sums]
    if missing:
        raise WiresError(f"{path}: no capacitance on {', '.join(missing)}")
    return sums, pairs


def wires(top, core, driver):
    """The top cell's own wiring in F: to ground on each net, between pairs of nets, and what came out
    negative."""
    parts = {name: totals(path, name) for name, path in (("hurpi", top), ("hurpi_core", core),
                                                          ("hurpi_driver", driver))}
    coupled, negative = {}, []
    for pair in sorted({pair for _sums, pairs in parts.values() for pair in pairs}):
        value = sum(sign * parts[name][1].get(pair, 0.0)
                    for sign, name in ((1, "hurpi"), (-1, "hurpi_core"), (-1, "hurpi_driver")))
        # under a hundredth of a femtofarad is rounding
        if value < -1e-17:
            negative.append("-".join(pair))
        coupled[pair] = value
    grounded = {}
    for net in NETS:
        value = parts["hurpi"][0][net] - parts["hurpi_core"][0].get(net, 0.0) - parts["hurpi_driver"][0][net]
        value -= sum(max(c, 0.0) for pair, c in coupled.items() if net in pair)
        if value < -1e-17:
            negative.append(net)
        grounded[net] = value
    return grounded, coupled, negative


def written(coupled):
    """The couplings that the netlist carries: under a two-hundredth of a femtofarad prints as zero."""
    return {pair: value for pair, value in coupled.items() if value >= 0.005e-15}


def netlist(grounded, coupled, top, core, driver):
    lines = [f"* written by tools/macro_wires.py from Magic's extractions {top} (top cell), {core} (core) and "
             f"{driver} (driver), do not edit",
             ".subckt hurpi_wires en tx_en gtx btx grx vss",
             "",
             "* the top cell's own wiring, the macro's capacitance less the core's and the driver's",
             "* between the driver's nets"]
    for (first, second), value in written(coupled).items():
        lines.append(f"c_{first}_{second} {first} {second} {value * 1e15:.2f}f")
    lines.append("* the rest of each net, to vss")
    for net in NETS:
        lines.append(f"c_{net} {net} vss {max(grounded[net], 0.0) * 1e15:.2f}f")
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
        grounded, coupled, negative = wires(args.top, args.core, args.driver)
    except WiresError as error:
        raise SystemExit(f"macro_wires: {error}") from None
    # shielding by the top cell's metal can take a little off a block's own figure, which is written as zero
    for name in negative:
        value = grounded[name] if name in grounded else coupled[tuple(name.split("-"))]
        print(f"macro_wires: {name} comes out {value * 1e15:.2f} fF, written as 0")
    args.out.write_text(netlist(grounded, coupled, args.top, args.core, args.driver))
    print(f"macro_wires: {args.out}: " + ", ".join(f"{net} {grounded[net] * 1e15:.1f} fF" for net in NETS) +
          " to vss, " + ", ".join(f"{'-'.join(pair)} {value * 1e15:.1f} fF"
                                  for pair, value in written(coupled).items()))


if __name__ == "__main__":
    sys.exit(main())
