#!/usr/bin/env python3
"""Write a simulated core netlist from Magic's extraction of hurpi_core, less the well capacitors that
cells/hurpi_wells.spice models with the kit's junction cards."""

import argparse
import pathlib
import re
import sys

UNITS = {"t1a": ("body1", "body2"), "t1b": ("body1", "body2"), "t2": ("body1", "body2"),
         "r1a": ("body",), "r1b": ("body",), "r2": ("body",)}
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")
TRANSISTOR = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)((?:\s+\w+=\S+)+)\s*$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


# with resistance extracted, a net's pieces are named NET__PIECE
def net_of(node):
    return node.split("__")[0]


def junction_pairs():
    pairs = set()
    for unit, bodies in UNITS.items():
        pairs.add(frozenset((f"{unit}_well", "vss")))
        pairs.update(frozenset((f"{unit}_{body}", f"{unit}_well")) for body in bodies)
    return pairs


def drop_wells(lines):
    """The lines less the junction capacitors, the capacitance dropped and the total, in F."""
    pairs = junction_pairs()
    kept, found = [], set()
    dropped = total = 0.0
    for line in lines:
        if line[:1] in "Cc":
            match = CAPACITOR.match(line)
            if not match:
                raise NetlistError(f"unread capacitor line: {line[:80]}")
            value = float(match.group(4))
            total += value
            pair = frozenset(net_of(node) for node in match.group(2, 3))
            if pair in pairs:
                dropped += value
                found.add(pair)
                continue
        kept.append(line)
    missing = pairs - found
    if missing:
        names = ", ".join(sorted("-".join(sorted(pair)) for pair in missing))
        raise NetlistError(f"no capacitor between {names}")
    return kept, dropped, total


def parameters(line, text):
    values = {}
    for word in text.split():
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"unread value {word} in: {line[:80]}") from None
    return values


def merge_fingers(lines):
    """Fingers that share every terminal net, length and model become one instance with nf fingers.

    Note that the kit's nfet_01v8 cards use rbodymod = 1, whose body resistors (rbpb, rbpd, rbps, rbdb and
    rbsb, 50 ohm each) belong to an instance and do not scale with w or nf. A merged device of N fingers
    therefore has one body network where the extraction has N in parallel, N times the resistance."""
    groups, order = {}, []
    for line in lines:
        match = TRANSISTOR.match(line)
        if not match and line[:1] in "Xx" and re.search(r"\ssky130_fd_pr__[np]fet_", line):
            raise NetlistError(f"unread transistor line: {line[:80]}")
        if not match:
            order.append(line)
            continue
        name, drain, gate, source, body, model, text = match.groups()
        values = parameters(line, text)
        if set(values) != {"l", *SUMMED}:
            order.append(line)
            continue
        key = (model, gate, body, frozenset((drain, source)), values["l"])
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, body), "model": model, "count": 0,
                           "l": values["l"], **{size: 0.0 for size in SUMMED}}
            order.append(key)
        group = groups[key]
        if (drain, source) != (group["nodes"][0], group["nodes"][2]):
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        group["count"] += 1
        for size in SUMMED:
            group[size] += values[size]

    merged, fingers = [], 0
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        fingers += group["count"]
        sizes = " ".join(f"{size}={group[size]:.6g}" for size in SUMMED)
        merged.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']} nf={group['count']} "
                      f"l={group['l']:.6g} {sizes}")
    return merged, fingers, len(groups)


def convert(text, merge):
    lines = [line for line in text.splitlines() if line.strip()]
    if not any(re.match(r"(?i)^\.subckt\s+hurpi_core\s", line) for line in lines):
        raise NetlistError("no .subckt hurpi_core")
    lines, dropped, total = drop_wells(lines)
    notes = [f"{len(junction_pairs())} junction pairs, {dropped * 1e15:.1f} fF dropped of {total * 1e15:.1f} fF"]
    if merge:
        lines, fingers, instances = merge_fingers(lines)
        notes.append(f"{fingers} transistors merged into {instances} instances")
    return lines, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="core netlist less the well junction capacitors")
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--merge", action="store_true", help="merge parallel fingers into nf instances")
    args = parser.parse_args(argv)

    if not args.source.is_file():
        raise SystemExit(f"core_netlist: {args.source} is missing, run signoff extract first")
    try:
        lines, notes = convert(args.source.read_text(), args.merge)
    except NetlistError as error:
        raise SystemExit(f"core_netlist: {args.source}: {error}") from None
    header = (f"* generated by tools/core_netlist.py from Magic's extraction {args.source}, less the well junction "
              f"capacitors that hurpi_wells models{', fingers merged' if args.merge else ''}, do not edit")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join([header] + lines) + "\n")
    print(f"core_netlist: {args.target}: {', '.join(notes)}")


if __name__ == "__main__":
    sys.exit(main())
