import pytest

from hurpi import netres


def read(cases, name, cell=None):
    return netres.read_netlist((cases / name).read_text(), cell)


def test_plate_is_the_far_end_of_the_return(cases):
    netlist = read(cases, "netres_return.spice")
    found = {(terminal.instance, terminal.terminal): ohms for ohms, terminal in netres.resistances(netlist, "vss")}
    assert found == {("X0", "s"): pytest.approx(2.0 + 14 / 15), ("X1", "c1"): pytest.approx(10 / 3)}
    ohms, terminal = netres.largest(netlist, "vss")
    assert ohms == pytest.approx(10 / 3)
    assert (terminal.instance, terminal.terminal, terminal.node) == ("X1", "c1", "vss__t2")


def test_source_is_the_far_end_when_listed_the_other_way(cases):
    ohms, terminal = netres.largest(read(cases, "netres_return_swapped.spice"), "VSS")
    assert ohms == pytest.approx(3.0 + 14 / 15)
    assert (terminal.instance, terminal.terminal) == ("X0", "s")
    assert "d on rf" in terminal.describe()


def test_rf_pin_reaches_the_drain(cases):
    ohms, terminal = netres.largest(read(cases, "netres_return.spice"), "rf")
    assert ohms == pytest.approx(0.5)
    assert (terminal.instance, terminal.terminal) == ("X0", "d")


def test_joined_pieces_are_one_node(cases):
    netlist = read(cases, "netres_joined.spice", "core")
    ohms, terminal = netres.largest(netlist, "vss")
    assert ohms == pytest.approx(0.75)
    assert terminal.instance == "X1"
    assert netres.largest(netlist, "ant")[0] == pytest.approx(0.1)


def test_terminal_behind_an_open_fails(cases):
    with pytest.raises(netres.NetresError, match=r"1 terminals on vss are not connected.*X1 s"):
        netres.resistances(read(cases, "netres_open.spice"), "vss")


def test_capacitance_only_extraction_fails(cases):
    with pytest.raises(netres.NetresError, match="holds no resistance"):
        netres.largest(read(cases, "netres_capacitance.spice"), "vss")


def test_garbled_value_fails(cases):
    with pytest.raises(netres.NetresError, match="not a number: 0.5O"):
        read(cases, "netres_garbled.spice")


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (".subckt a p\nRw0 p p__t1 1\n", "no .ends"),
    (".subckt a p\nX0 p q sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "2 nodes for"),
    (".subckt a p\nX0 p q sky130_fd_pr__pnp_05v5 area=1\n.ends\n", "unknown device"),
    (".subckt a p\nM0 p q p p nmos\n.ends\n", "unexpected element"),
])
def test_malformed_netlists_fail(text, message):
    with pytest.raises(netres.NetresError, match=message):
        netres.read_netlist(text)


def test_unknown_pin_and_cell_fail(cases):
    netlist = read(cases, "netres_return.spice")
    with pytest.raises(netres.NetresError, match="not a pin"):
        netres.largest(netlist, "ant")
    with pytest.raises(netres.NetresError, match="no .subckt hurpi_core"):
        read(cases, "netres_return.spice", "hurpi_core")
