import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import macro_wires  # noqa: E402


def parts(cases, driver="macro_wires_driver.spice"):
    return cases / "macro_wires_top.spice", cases / "macro_wires_core.spice", cases / driver


def test_top_wiring_is_the_total_less_both_blocks(cases):
    grounded, coupled, negative = macro_wires.wires(*parts(cases))
    femto = {net: round(value * 1e15, 6) for net, value in grounded.items()}
    # the gtx-btx coupling stays between the two nets, and a capacitor between pieces of one net counts once
    assert femto == {"en": 10.0, "tx_en": 7.0, "gtx": 20.0, "btx": 10.0, "grx": 30.0}
    assert {pair: round(value * 1e15, 6) for pair, value in coupled.items()} == {("gtx", "btx"): 20.0}
    assert negative == []


def test_written_netlist_names_its_sources(cases, tmp_path):
    out = tmp_path / "hurpi_wires.spice"
    macro_wires.main([*map(str, parts(cases)), "--out", str(out)])
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* written by tools/macro_wires.py from Magic's extractions")
    assert "macro_wires_top.spice" in lines[0]
    assert lines[1] == ".subckt hurpi_wires en tx_en gtx btx grx vss"
    assert "c_gtx_btx gtx btx 20.00f" in lines
    assert "c_gtx gtx vss 20.00f" in lines


def test_missing_net_fails(cases, tmp_path):
    with pytest.raises(macro_wires.WiresError, match="grx"):
        macro_wires.wires(*parts(cases, "macro_wires_driver_no_grx.spice"))
    with pytest.raises(SystemExit, match="no capacitance on grx"):
        macro_wires.main([*map(str, parts(cases, "macro_wires_driver_no_grx.spice")),
                          "--out", str(tmp_path / "out.spice")])


def test_missing_file_or_wrong_cell_fails(cases):
    top, core, _driver = parts(cases)
    with pytest.raises(macro_wires.WiresError, match="missing"):
        macro_wires.wires(top, core, cases / "no_such.spice")
    with pytest.raises(macro_wires.WiresError, match="no .subckt hurpi_driver"):
        macro_wires.wires(top, core, core)
