import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

from hurpi import budget, core_budget

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import budget_runs  # noqa: E402

FREQ = np.linspace(2.3e9, 2.6e9, 31)


def plan_core(net, mode):
    """A core admittance with the plan network's shunts at its five nodes and no couplings."""
    w = 2 * np.pi * FREQ
    tx_on, rx_on = budget.shunt_states(mode)
    y = np.zeros((len(FREQ), 5, 5), dtype=complex)
    y[:, 0, 0] = budget.antenna_admittance(net, FREQ)
    for arm, on, port, inner in ((net.tx, tx_on, 1, 3), (net.rx, rx_on, 2, 4)):
        port_y, _, inner_y, _ = budget.arm_elements(net, arm, on, w)
        y[:, port, port] = port_y
        y[:, inner, inner] = inner_y
    return y


def plan_inductors(net):
    return {("ant", "txm"): net.tx.l_near, ("txm", "txp"): net.tx.l_far,
            ("ant", "rxm"): net.rx.l_near, ("rxm", "rxp"): net.rx.l_far}


def series_resistor_s(resistance, z0=50.0):
    s11 = resistance / (resistance + 2 * z0)
    s21 = 2 * z0 / (resistance + 2 * z0)
    return np.array([[[s11, s21], [s21, s11]]])


def test_admittance_of_a_series_resistor():
    for resistance in (25.0, 100.0):
        y = core_budget.s_to_y(series_resistor_s(resistance))[0]
        assert y == pytest.approx(np.array([[1, -1], [-1, 1]]) / resistance)
    assert core_budget.ground_admittance(core_budget.s_to_y(series_resistor_s(25.0)))[0] == pytest.approx([0, 0], abs=1e-12)


def test_core_network_matches_the_plan():
    net = budget.plan("ss_hot", "low")
    inductors = plan_inductors(net)
    for mode in ("tx", "rx"):
        s = core_budget.switch_s(plan_core(net, mode), inductors, FREQ)
        assert np.allclose(s, budget.s_matrix(net, mode, FREQ), atol=1e-12)
    runs = {mode: plan_core(net, mode) for mode in ("tx", "rx")}
    figures = core_budget.figures(runs, inductors, FREQ)
    assert figures["tx_il_db"] == pytest.approx(budget.insertion_loss(net, "tx"), abs=1e-9)
    assert figures["rx_il_db"] == pytest.approx(budget.insertion_loss(net, "rx"), abs=1e-9)
    assert figures["iso_db"] == pytest.approx(budget.worst_isolation(net), abs=0.01)


def test_pi_network_recovers_the_elements():
    net = dataclasses.replace(budget.plan("ss_hot", "low").with_shunts(r_body=3.0, rp=7e3), r_line=40e3)
    inductors = plan_inductors(net)

    def runs_of(network):
        return {mode: plan_core(network, mode) for mode in ("tx", "rx")}

    no_networks = dataclasses.replace(net.with_shunts(rp=math.inf), r_line=math.inf)
    runs = {"full": runs_of(net), "ron": runs_of(net.with_shunts(ron=0.0)), "bias": runs_of(no_networks)}
    # an arm's devices removed leave its nodes' fixed capacitance, with coff gone and no shunt on
    bare = budget.Shunt(math.inf, 0.0, math.inf)

    def removed(arm):
        side = getattr(net, arm)
        return dataclasses.replace(net, **{arm: dataclasses.replace(
            side, near=bare, far=bare, c_inner=side.c_inner - side.near.coff, c_port=side.c_port - side.far.coff)})

    runs["open"] = {"tx": plan_core(removed("rx"), "tx"), "rx": plan_core(removed("tx"), "rx")}
    fitted = core_budget.pi_network(runs, inductors, FREQ)
    for arm in ("tx", "rx"):
        for place in ("near", "far"):
            truth, found = getattr(getattr(net, arm), place), getattr(getattr(fitted, arm), place)
            assert found.ron == pytest.approx(truth.ron, rel=1e-6)
            assert found.rp == pytest.approx(truth.rp, rel=1e-6)
            assert found.coff == pytest.approx(truth.coff, rel=1e-3)
            assert found.r_body == pytest.approx(truth.r_body, rel=1e-2)
            assert found.c_block == pytest.approx(truth.c_block, rel=1e-6)
    assert fitted.r_line == pytest.approx(40e3)
    pi = core_budget.pi_figures(fitted)
    assert pi["tx_il_db"] == pytest.approx(budget.insertion_loss(net, "tx"), abs=1e-3)
    assert pi["rx_il_db"] == pytest.approx(budget.insertion_loss(net, "rx"), abs=1e-3)
    assert pi["iso_db"] == pytest.approx(budget.worst_isolation(net), abs=0.01)

    # an on node that reads inductive has no element that fits
    broken = {name: {mode: y.copy() for mode, y in modes.items()} for name, modes in runs.items()}
    broken["full"]["tx"][:, 4, 4] = runs["open"]["tx"][:, 4, 4] + 1 / (2 + 5j)
    with pytest.raises(budget.BudgetError, match="rxm: the on shunt"):
        core_budget.pi_network(broken, inductors, FREQ)


def test_off_loss_removal_keeps_the_bias_networks():
    y = np.zeros((len(FREQ), 5, 5), dtype=complex)
    full = {mode: y.copy() for mode in ("tx", "rx")}
    bias = {mode: y.copy() for mode in ("tx", "rx")}
    # txp: 1 mS in all, 0.4 mS left with the networks opened, so 0.6 mS is theirs
    full["tx"][:, 1, 1] = 1e-3 + 1e-4j
    bias["tx"][:, 1, 1] = 0.4e-3 + 1e-4j
    left = core_budget.without_off_loss(full, bias)
    assert left["tx"][0, 1, 1] == pytest.approx(0.6e-3 + 1e-4j)
    full["rx"][:, 4, 4], bias["rx"][:, 4, 4] = 1e-3, 0.1e-3
    left = core_budget.without_off_loss(full, bias)
    assert left["rx"][0, 4, 4].real == pytest.approx(0.9e-3)
    assert core_budget.without_off_loss(bias, full)["rx"][0, 4, 4].real != pytest.approx(0.9e-3)


def test_split_lines_of_the_plan():
    net = budget.plan("ss_hot", "high")
    inductors = plan_inductors(net)

    def runs_of(network):
        return {mode: plan_core(network, mode) for mode in ("tx", "rx")}

    no_networks = dataclasses.replace(net.with_shunts(rp=math.inf), r_line=math.inf)
    runs = {"full": runs_of(net), "ron": runs_of(net.with_shunts(ron=0.0)), "bias": runs_of(no_networks),
            "body": runs_of(net), "wiring": runs_of(net)}
    lines = core_budget.split(runs, inductors, FREQ)
    reference = budget.loss_split(net, "tx")
    for name in ("total", "inductor_q", "ron", "bias_networks"):
        assert lines["tx_il_db"][name] == pytest.approx(reference[name], abs=1e-9)
    assert lines["tx_il_db"]["ron"] > 0.1
    # the plan's off shunts have no loss but their networks, so nothing is left for coff_body
    assert lines["tx_il_db"]["coff_body"] == pytest.approx(0.0, abs=1e-9)
    assert lines["tx_il_db"]["wiring"] == 0.0
    assert "ron" not in lines["iso_db"]
    with pytest.raises(budget.BudgetError, match="wiring"):
        core_budget.split({name: runs[name] for name in ("full", "ron", "bias", "body")}, inductors, FREQ)


def test_wrong_core_shape_fails():
    net = budget.plan("tt")
    with pytest.raises(budget.BudgetError, match="shape"):
        core_budget.switch_s(plan_core(net, "tx")[:, :3, :3], plan_inductors(net), FREQ)


UNIT_DEVICES = "".join(
    f"X{index} xs_{unit}_mid xs_{unit}_gate{gate} xs_{unit}_s2 {unit}_body2 sky130_fd_pr__nfet_01v8 w=42.5 l=0.15\n"
    for index, (unit, gate) in enumerate(((unit, gate) for unit in ("t1a", "t1b", "t2") for gate in (1, 2)), start=20))
NETLIST = f""".subckt hurpi_core ant txm txp rxm rxp gtx btx grx vdd vss
X2 xs_t1a_mid xs_t1a_gate2 xs_t1a_s2 t1a_body2 sky130_fd_pr__nfet_01v8 ad=7.0 w=42.5 l=0.15
X6 xs_t1b_s2 gtx btx vss sky130_fd_pr__nfet_01v8 ad=0.99 w=6 l=0.15
{UNIT_DEVICES}X13 rxp xs_r2_gate vss r2_body sky130_fd_pr__nfet_01v8 ad=5.28 w=32 l=0.15
X14 rxm xs_r1a_gate vss r1a_body sky130_fd_pr__nfet_01v8 ad=5.28 w=32 l=0.15
X15 rxm xs_r1b_gate vss r1b_body sky130_fd_pr__nfet_01v8 ad=5.28 w=32 l=0.15
X7 r2_well vdd vss sky130_fd_pr__res_high_po_0p35 l=99
X166 btx xs_t1b_d1 vss sky130_fd_pr__res_high_po_0p35 l=59
Cw0 ant vss 1.0285e-13
.ends hurpi_core
"""


def test_netlist_variants():
    shorted = budget_runs.short_on_shunts(NETLIST, "tx")
    assert "RX2_short xs_t1a_mid xs_t1a_s2 1e-3" in shorted and "RX25_short xs_t2_mid xs_t2_s2 1e-3" in shorted
    assert "X6 xs_t1b_s2 gtx btx" in shorted and "\nX13 rxp" in shorted
    shorted = budget_runs.short_on_shunts(NETLIST, "rx")
    assert "RX13_short rxp vss 1e-3" in shorted and "\nX2 xs_t1a_mid" in shorted

    # the choke goes on the rf end, whichever terminal the extraction writes first
    choked = budget_runs.choke_resistors(NETLIST)
    assert "X7 X7_choke vdd vss sky130_fd_pr__res_high_po_0p35 l=99" in choked
    assert "X166 btx X166_choke vss sky130_fd_pr__res_high_po_0p35 l=59" in choked
    assert "LX7_choke r2_well X7_choke 1e-3\nLX166_choke xs_t1b_d1 X166_choke 1e-3\n.ends" in choked
    assert "Cw0" not in budget_runs.drop_wiring(NETLIST)

    bare = NETLIST.replace("Cw0 ant vss 1.0285e-13\n", "")
    with pytest.raises(budget_runs.RunError, match="capacitor"):
        budget_runs.drop_wiring(bare)
    with pytest.raises(budget_runs.RunError, match="RF end"):
        budget_runs.choke_resistors(bare.replace("X7 r2_well vdd", "X7 gtx vdd"))
    # a unit whose gate lost its label
    with pytest.raises(budget_runs.RunError, match=r"\[.r1a., .r2.\]"):
        budget_runs.short_on_shunts(NETLIST.replace("xs_r1b_gate", "net17"), "rx")
    with pytest.raises(budget_runs.RunError, match="no unit"):
        budget_runs.short_on_shunts(".subckt hurpi_core a\n.ends hurpi_core\n", "rx")


def test_driver_levels_of_each_mode():
    budget_runs.check_levels("levels 6.9e-10 1.01548 1.8\n", "tx", 1.8)
    budget_runs.check_levels("levels 1.74588 3.9e-09 9.6e-10\n", "rx", 1.8)
    with pytest.raises(budget_runs.RunError, match="not those of rx"):
        budget_runs.check_levels("levels 6.9e-10 1.01548 1.8\n", "rx", 1.8)
    with pytest.raises(budget_runs.RunError, match="not those of tx"):
        budget_runs.check_levels("levels 6.9e-10 0.2 1.8\n", "tx", 1.8)
    with pytest.raises(budget_runs.RunError, match="no driver levels"):
        budget_runs.check_levels("", "tx", 1.8)


SCHEMATIC = """.subckt hurpi_tx_shunt rf g b vdd vss body1 body2 well
xm1 d1 gate1 mid body1 sky130_fd_pr__nfet_01v8 w=680 l=0.15 nf=16
+ ad=112.2 as=126.2 pd=685.3 ps=770.9
xrg1 g gate1 vss sky130_fd_pr__res_high_po w=0.69 l=37
xdis s2 g b vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6
.ends hurpi_tx_shunt
.subckt hurpi_rx_shunt rf g vdd vss body well
xm rf gate vss body sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=10
+ ad=52.8 as=63.4 pd=323.3 ps=388
xrg g gate vss sky130_fd_pr__res_high_po w=0.35 l=48
.ends hurpi_rx_shunt
"""


def test_schematic_variants():
    shorted = budget_runs.short_on_shunts(SCHEMATIC, "tx")
    assert "Rxm1_short d1 mid 1e-3\n*xm1 d1 gate1" in shorted
    assert "*+ ad=112.2" in shorted and "\n+ ad=52.8" in shorted
    assert "\nxdis s2 g b vss" in shorted and "\nxm rf gate" in shorted
    assert "Rxm_short rf vss 1e-3" in budget_runs.short_on_shunts(SCHEMATIC, "rx")

    choked = budget_runs.choke_resistors(SCHEMATIC)
    assert "Lxrg1_choke gate1 xrg1_choke 1e-3\n.ends hurpi_tx_shunt" in choked
    assert "Lxrg_choke gate xrg_choke 1e-3\n.ends hurpi_rx_shunt" in choked
    assert "xrg1 g xrg1_choke vss sky130_fd_pr__res_high_po w=0.69 l=37" in choked
    assert budget_runs.drop_wiring(SCHEMATIC) == SCHEMATIC


def test_budget_table_needs_every_corner(tmp_path):
    import budget_table

    for corner in budget_table.CORNERS[:3]:
        log = tmp_path / "spec" / "budget" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("sp_error_db = 0.004\npi_error_db = 0.01\n")
    assert budget_table.main([str(tmp_path), "--run", "x", "--output", str(tmp_path / "out.rst")]) == 1
    log = tmp_path / "spec" / "budget" / "ff_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("sp_error_db = 0.0o4\n")
    with pytest.raises(budget_table.TableError, match="not a number"):
        budget_table.corner_figures(tmp_path, ["ff_hot"])
