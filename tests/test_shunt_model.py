import math

import numpy as np
import pytest

from hurpi import compression, shunt_model
from hurpi.shunt_model import Element, FitError

W = 2 * math.pi * shunt_model.F0


def node_admittance(element, on, fixed, units, series=0j):
    own = 1 / element.ron + 1j * W * element.con if on else 1 / element.rp + 1j * W * element.coff
    return fixed + units / (series + 1 / own)


@pytest.mark.parametrize("units, series", [(1, 0j), (2, 0j), (1, -4.0j), (2, -3.9j + 0.004)])
def test_fit_recovers_a_known_element(units, series):
    known = Element(ron=2.4, con=-1.5e-12, coff=520e-15, rp=10.2e3)
    fixed = 1j * W * 330e-15
    on = node_admittance(known, True, fixed, units, series)
    off = node_admittance(known, False, fixed, units, series)
    fitted = shunt_model.fit_element(on, off, fixed, units, series)
    for name in ("ron", "coff", "rp"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=1e-9)
    assert fitted.con_fitted == pytest.approx(known.con, rel=1e-9)
    assert fitted.con == 0.0


def test_positive_on_capacitance_is_kept():
    known = Element(ron=2.35, con=186e-15, coff=184e-15, rp=57.7e3)
    on, off = node_admittance(known, True, 0j, 1), node_admittance(known, False, 0j, 1)
    fitted = shunt_model.fit_element(on, off, 0j, 1)
    assert fitted.con == pytest.approx(186e-15, rel=1e-9) and fitted.con_fitted == fitted.con


def test_fit_with_the_wrong_unit_count_is_off_by_that_factor():
    known = Element(ron=2.35, con=186e-15, coff=184e-15, rp=57.7e3)
    on, off = node_admittance(known, True, 0j, 2), node_admittance(known, False, 0j, 2)
    fitted = shunt_model.fit_element(on, off, 0j, 1)
    assert fitted.ron == pytest.approx(known.ron / 2, rel=1e-9)
    assert fitted.coff == pytest.approx(2 * known.coff, rel=1e-9)


@pytest.mark.parametrize("on, off, fixed, units", [
    (complex("nan"), 1e-4 + 8e-3j, 0j, 1),
    (0.4 + 0.01j, 1e-4 + 8e-3j, 0j, 0),
    (0.4 + 0.01j, 1e-4 + 8e-3j, 1e-4 + 8e-3j, 1),
    (0.4 + 0.01j, -1e-4 + 8e-3j, 0j, 1),
    (0.4 + 0.01j, 1e-4 - 8e-3j, 0j, 1),
    (1e-5 + 0.01j, 1e-4 + 8e-3j, 0j, 1),
])
def test_garbled_admittances_fail(on, off, fixed, units):
    with pytest.raises(FitError):
        shunt_model.fit_element(on, off, fixed, units)


def test_conduction_of_a_hard_knee():
    # a switch that conducts gon above half the amplitude adds gon (1 - 2a/pi + sin(2a)/pi), a = asin(1/2)
    angle = math.asin(0.5)
    expected = 1 - 2 * angle / math.pi + math.sin(2 * angle) / math.pi
    value = math.exp(shunt_model.log_conduction(2.0, 1.0, 1e-5, 0.5))
    assert value == pytest.approx(0.5 * expected, rel=2e-3)
    assert math.exp(shunt_model.log_conduction(2.0, 1e-4, 1e-6, 0.5)) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("vknee, transfer", [(1.6, 1.0), (6.5, 0.97)])
def test_knee_recovered_from_its_own_conduction(vknee, transfer):
    gon, small, ratio = 1 / 2.4, 20e-6, 0.11
    levels = np.array([0.1, 0.7, 0.85, 1.0, 1.15]) * vknee / 1.6
    excess = [transfer ** 2 * math.exp(shunt_model.log_conduction(transfer * level, vknee, ratio * vknee, gon))
              for level in levels]
    conductances = small + np.array(excess) - excess[0]
    knee = shunt_model.fit_knee(levels, conductances, gon, transfer, ratio)
    assert not knee.bound
    assert knee.vknee == pytest.approx(vknee, rel=1e-4)
    assert knee.vwidth == pytest.approx(ratio * vknee, rel=1e-4)


def test_knee_below_the_floor_is_a_bound_at_the_top_level():
    gon, small = 1 / 2.4, 90e-6
    levels = [0.5, 3.0, 3.5, 4.0, 4.5]
    knee = shunt_model.fit_knee(levels, [small, small + 0.3e-6, small - 0.2e-6, small + 0.5e-6, small + 0.9e-6],
                                gon, 0.97, 0.06)
    assert knee.bound
    reached = 0.97 ** 2 * math.exp(shunt_model.log_conduction(0.97 * 4.5, knee.vknee, knee.vwidth, gon))
    assert reached == pytest.approx(shunt_model.FLOOR_RATIO * small, rel=1e-3)
    assert knee.vknee > 4.5


@pytest.mark.parametrize("levels, conductances", [
    ([0.5, 3.0, 2.0], [90e-6, 91e-6, 95e-6]),
    ([0.5, 3.0, 4.0], [90e-6, float("nan"), 95e-6]),
    ([0.5], [90e-6]),
    ([0.5, 3.0, 4.0], [-90e-6, 91e-6, 95e-6]),
    ([0.5, 3.0, 4.0], [90e-6, 91e-6]),
])
def test_garbled_swing_runs_fail(levels, conductances):
    with pytest.raises(FitError):
        shunt_model.fit_knee(levels, conductances, 1 / 2.4)


def test_worst_picks_either_order():
    low = Element(ron=2.3, con=0.0, coff=500e-15, rp=11e3)
    high = Element(ron=3.2, con=0.0, coff=500e-15, rp=9e3)
    for near, far in ((low, high), (high, low)):
        elements = {"tx_near": near, "tx_far": far, "rx_far": Element(9.0, 0.0, 1e-13, 1e3)}
        assert shunt_model.worst(elements, "tx_") == (3.2, 9e3)
    with pytest.raises(FitError):
        shunt_model.worst({"rx_far": low}, "tx_")


def test_in_phase_conductance_on_uneven_steps():
    rng = np.random.default_rng(5)
    freq = shunt_model.F0
    t = np.sort(rng.uniform(0, 12 / freq, 3000))
    v = 4.0 * np.sin(2 * np.pi * freq * t)
    i = 1e-4 * v + 500e-15 * 4.0 * 2 * np.pi * freq * np.cos(2 * np.pi * freq * t)
    conductance, amplitude = shunt_model.in_phase_conductance(t, v, i, freq, 2 / freq, 11 / freq)
    assert conductance == pytest.approx(1e-4, rel=1e-3)
    assert amplitude == pytest.approx(4.0, rel=1e-4)
    # a current of the wrong sign reads as a negative conductance
    conductance, _ = shunt_model.in_phase_conductance(t, v, -i, freq, 2 / freq, 11 / freq)
    assert conductance == pytest.approx(-1e-4, rel=1e-3)


def test_fundamental_phase():
    freq = 1e9
    t = np.linspace(0, 10 / freq, 2001)
    assert compression.fundamental(t, np.cos(2 * np.pi * freq * t), freq, 0, 9 / freq) == pytest.approx(1, abs=1e-6)
    assert compression.fundamental(t, np.sin(2 * np.pi * freq * t), freq, 0, 9 / freq) == pytest.approx(-1j, abs=1e-6)
