import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import core_netlist  # noqa: E402

FET = "sky130_fd_pr__nfet_01v8"


def junctions(piece=""):
    lines = []
    for n, pair in enumerate(sorted(sorted(pair) for pair in core_netlist.junction_pairs())):
        a, b = (f"{net}{piece}" if net != "vss" else net for net in pair)
        lines.append(f"Cw{n} {a} {b} 1e-15")
    return lines


def netlist(*body, piece=""):
    return "\n".join(["* hurpi_core, extracted by Magic", ".subckt hurpi_core ant vss", *body, *junctions(piece),
                      ".ends hurpi_core"])


def instances(lines):
    return [line.split() for line in lines if line.startswith("X")]


def sizes(words):
    return {key: float(value) for key, value in (word.split("=") for word in words[6:])}


def test_fingers_merge_with_sums_and_drain_kept():
    text = netlist(f"X1 d g s b {FET} ad=1 pd=10 as=2 ps=20 w=3 l=0.15",
                   f"X2 s g d b {FET} ad=4 pd=40 as=8 ps=80 w=5 l=0.15",
                   "Cw99 d vss 2e-15")
    lines, notes = core_netlist.convert(text, merge=True)
    (merged,) = instances(lines)
    assert merged[1:6] == ["d", "g", "s", "b", FET]
    # the second finger is reversed, so its source area is on the first's drain
    assert sizes(merged) == {"nf": 2, "l": 0.15, "w": 8, "ad": 9, "as": 6, "pd": 90, "ps": 60}
    assert "2 transistors merged into 1 instances" in notes[-1]
    assert "Cw99 d vss 2e-15" in lines


def test_reversed_first_finger_keeps_its_own_drain():
    text = netlist(f"X2 s g d b {FET} ad=4 pd=40 as=8 ps=80 w=5 l=0.15",
                   f"X1 d g s b {FET} ad=1 pd=10 as=2 ps=20 w=3 l=0.15")
    lines, _ = core_netlist.convert(text, merge=True)
    (merged,) = instances(lines)
    assert merged[1:4] == ["s", "g", "d"]
    assert sizes(merged)["ad"] == 6 and sizes(merged)["as"] == 9


def test_other_gate_or_length_stays_apart():
    text = netlist(f"X1 d g s b {FET} ad=1 pd=1 as=1 ps=1 w=1 l=0.15",
                   f"X2 d g2 s b {FET} ad=1 pd=1 as=1 ps=1 w=1 l=0.15",
                   f"X3 d g s b {FET} ad=1 pd=1 as=1 ps=1 w=1 l=0.3")
    lines, _ = core_netlist.convert(text, merge=True)
    assert len(instances(lines)) == 3


def test_without_merge_every_finger_stays():
    text = netlist(f"X1 d g s b {FET} ad=1 pd=1 as=1 ps=1 w=1 l=0.15",
                   f"X2 d g s b {FET} ad=1 pd=1 as=1 ps=1 w=1 l=0.15")
    lines, _ = core_netlist.convert(text, merge=False)
    assert len(instances(lines)) == 2


def test_well_capacitors_of_pieces_are_dropped():
    text = netlist("Cw90 t1a_body1__a_1_2n3 vss 3e-15", piece="__label4xn17")
    lines, notes = core_netlist.convert(text, merge=False)
    capacitors = [line for line in lines if line.startswith("C")]
    assert capacitors == ["Cw90 t1a_body1__a_1_2n3 vss 3e-15"]
    assert "15.0 fF dropped of 18.0 fF" in notes[0]


def test_missing_junction_fails():
    text = netlist().replace("r2_body r2_well", "r2_body r2_gate")
    with pytest.raises(core_netlist.NetlistError, match="r2_body-r2_well"):
        core_netlist.convert(text, merge=False)


@pytest.mark.parametrize("line", ["Cw90 ant vss", f"X1 d g s b {FET} ad=1 pd=1 as=1 ps=1 w=1u0 l=0.15"])
def test_garbled_line_fails(line):
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.convert(netlist(line), merge=True)


def test_no_core_fails():
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.convert("\n".join(junctions()), merge=True)
