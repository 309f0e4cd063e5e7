import itertools

import pytest

from conftest import ROOT
from hurpi import driver_logic

NETLIST = ROOT / "cells" / "hurpi_driver.spice"
RTL = ROOT / "rtl" / "hurpi_mode.sv"


def edited(tmp_path, path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new))
    return copy


def test_driver_gates_match_logic_view():
    assert driver_logic.compare(NETLIST, RTL) == []


def test_cell_functions_from_transistors():
    cells = driver_logic.read_subcircuits(NETLIST)
    expected = {
        "hurpi_driver_inverter": (["in"], lambda a: 1 - a),
        "hurpi_driver_nand3": (["a", "b", "c"], lambda a, b, c: 1 - (a & b & c)),
        "hurpi_driver_nor2": (["a", "b"], lambda a, b: 1 - (a | b)),
    }
    for name, (inputs, function) in expected.items():
        found_inputs, output, table = driver_logic.cell_table(cells[name])
        assert found_inputs == inputs and output == "out"
        for values in itertools.product((0, 1), repeat=len(inputs)):
            assert table[values] == function(*values)


# slips in the driver, each caught by its first differing net or gate
NETLIST_SLIPS = [
    ("xstrong_gate island_ground strong_done strong", "xstrong_gate island_on strong_done strong",
     "voff_strong differs"),
    ("xcharge_gate en tx_en charge_permit", "xcharge_gate en rx_select charge_permit", "island_ground differs"),
    ("xtx_ready grx_b island_ground tx_ready", "xtx_ready island_ground grx_b tx_ready", None),
    ("xtx_ready grx_b island_ground tx_ready", "xtx_ready grx island_ground tx_ready", "tx_ready differs"),
    ("xgate_strong_gate tx_isolate_b gate_done", "xgate_strong_gate tx_isolate gate_done", "gate_strong differs"),
    ("xtx_drive tx_isolate_b gtx", "xtx_drive rx_isolate_b gtx", "gtx differs"),
    ("xstrong_sense strong strong_b", "xstrong_sense island_ground strong_b", "strong_b differs"),
    ("xstrong_timer tx_isolate_b strong_done", "xstrong_timer tx_isolate strong_done",
     "strong_done times tx_isolate,"),
    ("xground_permit gtx ground_permit", "xground_permit grx ground_permit", "ground_permit times grx,"),
    (".ends hurpi_driver\n", "xspare tx_en spare vdd vss hurpi_driver_inverter\n.ends hurpi_driver\n",
     "xspare has no counterpart"),
    ("xgate_timer tx_isolate gate_done vdd vss hurpi_driver_permit length=1000\n", "", "no permit drives gate_done"),
    ("xtx_ready grx_b island_ground", "xtx_ready grx_b unknown_net", "unknown_net feeds the driver's logic"),
]


@pytest.mark.parametrize("old, new, problem", NETLIST_SLIPS)
def test_netlist_slip_is_caught(tmp_path, old, new, problem):
    problems = driver_logic.compare(edited(tmp_path, NETLIST, old, new), RTL)
    if problem is None:
        # a nor2's inputs swapped leave its function alone
        assert problems == []
    else:
        assert any(problem in line for line in problems), problems


@pytest.mark.parametrize("old, new", [
    (".ends hurpi_driver\n", "rspare gtx vss 1k\n.ends hurpi_driver\n"),
    (".ends hurpi_driver\n", ""),
    ("xselect tx_en rx_select vdd vss", "xselect tx_en rx_select vdd"),
    ("xgrx_sense grx grx_b", "xgrx_sense grx rx_select"),
    ("xisland_sense island_on island_ground", "xisland_sense island_ground island_ground"),
    ("xpb out b pa vdd", "xpb out b vdd vdd"),
    ("xn out in vss vss sky130_fd_pr__nfet_01v8", "xn out in vss vss sky130_fd_pr__res_high_po"),
    (".subckt hurpi_driver_nor2 a b out vdd vss", ".subckt hurpi_driver_nor3 a b out vdd vss"),
    (".subckt hurpi_driver_permit other permit vdd vss", ".subckt hurpi_driver_permit input output vdd vss"),
])
def test_unreadable_netlist_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        driver_logic.compare(edited(tmp_path, NETLIST, old, new), RTL)


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(ValueError):
        driver_logic.compare(empty, RTL)


def test_planted_logic_fault_is_caught(tmp_path):
    patch = (ROOT / "tests" / "faults" / "island_ground_early.patch").read_text()
    removed = [line[1:] for line in patch.splitlines() if line.startswith("-  ")]
    added = [line[1:] for line in patch.splitlines() if line.startswith("+  ")]
    assert len(removed) == len(added) == 1
    problems = driver_logic.compare(NETLIST, edited(tmp_path, RTL, removed[0], added[0]))
    assert any("island_ground differs" in line for line in problems), problems


@pytest.mark.parametrize("old, new, problem", [
    ("assign gate_strong = tx_isolate & ~gate_done;", "assign gate_strong = tx_isolate & gate_done;",
     "gate_strong differs"),
    ("assign voff_strong = ~(island_ground | strong_done);", "assign voff_strong = ~island_ground;",
     "voff_strong differs"),
    ("assign tx_ready = grx & ~island_ground;", "assign tx_ready = grx & ~island_ground & en;",
     "tx_ready differs"),
])
def test_rtl_slip_is_caught(tmp_path, old, new, problem):
    problems = driver_logic.compare(NETLIST, edited(tmp_path, RTL, old, new))
    assert any(problem in line for line in problems), problems


def test_rtl_without_a_timer_input_is_caught(tmp_path):
    text = RTL.read_text().replace("  input  logic strong_done,\n", "").replace(" | strong_done", "")
    copy = tmp_path / RTL.name
    copy.write_text(text)
    problems = driver_logic.compare(NETLIST, copy)
    assert "strong_done feeds the driver's logic but is not an input of the logic view" in problems, problems


def test_unreadable_rtl_fails(tmp_path):
    with pytest.raises(RuntimeError):
        driver_logic.compare(NETLIST, edited(tmp_path, RTL, "assign tx_ready", "asign tx_ready"))
