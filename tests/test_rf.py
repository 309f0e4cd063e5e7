import numpy as np
import pytest

from hurpi import rf

FREQ = np.array([2.40e9, 2.44e9, 2.48e9])


@pytest.mark.parametrize("values, expected", [([-12.0, -9.5, -11.0], (-9.5, 2.44e9)),
                                              ([-11.0, -12.0, -9.0], (-9.0, 2.48e9)),
                                              ([-9.0, -12.0, -11.0], (-9.0, 2.40e9))])
def test_worst_max_in_any_order(values, expected):
    assert rf.worst_max(FREQ, values) == expected


@pytest.mark.parametrize("values, expected", [([35.0, 31.0, 40.0], (31.0, 2.44e9)),
                                              ([40.0, 35.0, 31.0], (31.0, 2.48e9)),
                                              ([31.0, 40.0, 35.0], (31.0, 2.40e9))])
def test_worst_min_in_any_order(values, expected):
    assert rf.worst_min(FREQ, values) == expected


def test_worst_pick_rejects_empty_and_nan():
    with pytest.raises(rf.RfError):
        rf.worst_max([], [])
    with pytest.raises(rf.RfError):
        rf.worst_min(FREQ, [30.0, np.nan, 31.0])


def test_band_adds_interpolated_edges():
    freq = np.array([2.3e9, 2.42e9, 2.46e9, 2.6e9])
    values = np.array([0.0, 12.0, 16.0, 30.0])
    points, picked = rf.band(freq, values, 2.40e9, 2.48e9)
    assert np.allclose(points, [2.40e9, 2.42e9, 2.46e9, 2.48e9])
    assert np.allclose(picked, [10.0, 12.0, 16.0, 18.0])
    with pytest.raises(rf.RfError, match="not inside"):
        rf.band(freq, values, 2.2e9, 2.48e9)


def test_at_frequency_interpolates_and_refuses_outside():
    assert rf.at_frequency([2.4e9, 2.5e9], [1.0, 2.0], 2.45e9) == pytest.approx(1.5)
    assert rf.at_frequency([2.4e9, 2.5e9], [1j, 1.0], 2.45e9) == pytest.approx(0.5 + 0.5j)
    with pytest.raises(rf.RfError, match="outside"):
        rf.at_frequency([2.4e9, 2.5e9], [1.0, 2.0], 2.55e9)


def test_ports_are_direction_aware_and_checked():
    matrix = np.array([[0.1, 0.5], [0.25, 0.2]])
    assert rf.insertion_loss_db(matrix, 2, 1) == pytest.approx(12.0412, abs=1e-3)
    assert rf.insertion_loss_db(matrix, 1, 2) == pytest.approx(6.0206, abs=1e-3)
    assert rf.isolation_db(matrix, 1, 2) == pytest.approx(12.0412, abs=1e-3)
    assert rf.return_loss_db(matrix, 2) == pytest.approx(-13.9794, abs=1e-3)
    with pytest.raises(rf.RfError, match="port 3"):
        rf.insertion_loss_db(matrix, 3, 1)
    with pytest.raises(rf.RfError, match="zero"):
        rf.isolation_db(np.zeros((2, 2)), 1, 2)
