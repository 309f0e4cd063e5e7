import math

import numpy as np
import pytest

from hurpi import budget, figures, rf

W0 = 2 * math.pi * budget.F0
Z0 = budget.Z0


def quarter_wave():
    inductance, capacitance = Z0 / W0, 1 / (W0 * Z0)
    return budget.cascade(budget.shunt(1j * W0 * capacitance), budget.series(1j * W0 * inductance),
                          budget.shunt(1j * W0 * capacitance))


def test_lossless_pi_section_is_a_quarter_wave():
    abcd = quarter_wave()
    assert np.allclose(abcd, [[0, 1j * Z0], [1j / Z0, 0]], atol=1e-12)
    s = budget.abcd_to_s(abcd)
    assert abs(s[1, 0]) == pytest.approx(1.0)
    assert np.degrees(np.angle(s[1, 0])) == pytest.approx(-90.0)


def test_two_shunts_a_quarter_wave_apart_give_the_closed_form():
    for ron1, ron2 in ((1.2, 2.4), (2.0, 4.0), (0.05, 0.1)):
        abcd = budget.cascade(budget.shunt(1 / ron1), quarter_wave(), budget.shunt(1 / ron2))
        s21 = budget.abcd_to_s(abcd)[1, 0]
        exact = 20 * math.log10(abs(2 + Z0 / ron1 + Z0 / ron2 + Z0 ** 2 / (ron1 * ron2)) / 2)
        assert -20 * math.log10(abs(s21)) == pytest.approx(exact, abs=1e-9)
    assert budget.isolation_limit_db(1.2, 2.4) == pytest.approx(52.75, abs=0.01)
    assert budget.isolation_limit_db(0.05, 0.1) == pytest.approx(exact, abs=0.05)


def test_lossless_textbook_arm_is_matched_with_180_degrees():
    net = budget.textbook(q=math.inf)
    s = budget.s_matrix(net, "tx", budget.F0)[0]
    assert abs(s[0, 1]) == pytest.approx(1.0, abs=1e-6)
    assert abs(s[1, 1]) < 1e-4
    assert budget.arm_phase_deg(net, "tx") == pytest.approx(180.0, abs=0.01)


def test_three_port_agrees_with_the_cascade():
    net = budget.plan("ss_hot", "low")
    freq = np.linspace(2.3e9, 2.6e9, 7)
    for mode, port in (("tx", 2), ("rx", 3)):
        s = budget.s_matrix(net, mode, freq)
        path = budget.abcd_to_s(budget.path_abcd(net, mode, freq))
        assert np.allclose(s[:, 0, port - 1], path[:, 1, 0], rtol=1e-9)
        assert np.allclose(s[:, port - 1, port - 1], path[:, 0, 0], rtol=1e-9)
        assert np.allclose(s, s.transpose(0, 2, 1), atol=1e-12)
        assert np.all(np.sum(np.abs(s) ** 2, axis=1) < 1)


def test_plan_floor_and_ron_rows():
    # the plan's passive floor leaves out the bias networks
    for mim, tx_loss in (("low", 1.27), ("high", 1.36)):
        floor = budget.LOSSES["bias_networks"](budget.plan("passive", mim))
        assert budget.insertion_loss(floor, "tx") == pytest.approx(tx_loss, abs=0.02)
    assert budget.figures(budget.plan("tt"))["iso_db"] == pytest.approx(56.0, abs=0.5)
    assert budget.figures(budget.plan("ss_hot"))["iso_db"] == pytest.approx(47.6, abs=0.5)


def test_loss_split_adds_up():
    split = budget.loss_split(budget.plan("ss_hot", "high"), "tx")
    lines = sum(value for name, value in split.items() if name != "total")
    assert lines == pytest.approx(split["total"], abs=0.05)
    assert split["ron"] > budget.loss_split(budget.plan("tt", "high"), "tx")["ron"] > 0.1
    assert split["inductor_q"] > 1.0


def test_textbook_variant_against_the_plan():
    plan_figures = {"low": 2.07, "nominal": 2.27, "high": 2.51}
    for mim, expected in plan_figures.items():
        idle_on = budget.insertion_loss(budget.textbook(mim, ron=budget.RON["tt"]), "tx")
        ideal = budget.insertion_loss(budget.textbook(mim), "tx")
        assert idle_on == pytest.approx(expected, abs=0.03)
        assert 0.09 < expected - ideal < 0.14
    assert budget.insertion_loss(budget.textbook("nominal"), "tx") == pytest.approx(2.148, abs=0.002)


def test_tuner_restores_a_detuned_match():
    net = budget.plan("tt")
    detuned = budget.set_value(net, "c_ant", net.c_ant * 1.25)
    before = max(float(rf.return_loss_db(budget.s_matrix(detuned, "tx", budget.F0), 1)[0]), -99)
    tuned, _ = budget.tune(detuned)
    for mode, port in (("tx", 2), ("rx", 3)):
        s = budget.s_matrix(tuned, mode, budget.F0)
        assert rf.return_loss_db(s, 1)[0] < -19.0 and rf.return_loss_db(s, port)[0] < -19.0
    assert before > -15.0


def test_budget_command_prints_phase_and_textbook(capsys):
    assert figures.main(["budget"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 95 < float(printed["arm_phase_tx_deg"]) < 110
    assert 80 < float(printed["arm_phase_rx_deg"]) < 95
    assert float(printed["textbook_tt_idle_nominal_il_db"]) == pytest.approx(2.27, abs=0.03)
    assert float(printed["ss_hot_high_tx_il_db"]) < 2.0
    for name in ("tt_nominal_iso_db", "split_tx_ss_hot_high_ron_db", "textbook_ideal_low_il_db"):
        assert name in printed
