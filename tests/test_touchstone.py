import numpy as np
import pytest

import make_cases
from hurpi import rf
from hurpi.touchstone import TouchstoneError, read_touchstone, write_touchstone


def test_cases_match_their_generator(cases, tmp_path):
    for name in make_cases.main(tmp_path):
        assert (cases / name).read_text() == (tmp_path / name).read_text(), f"{name} is stale, rerun make_cases.py"


def test_asymmetric_network_reads_3_db_and_swaps(cases):
    freq, matrix, z0 = read_touchstone(cases / "asym_3db.s2p")
    assert z0 == 50.0
    assert freq[1] == pytest.approx(2.45e9)
    forward = rf.insertion_loss_db(matrix, 2, 1)[1]
    reverse = rf.insertion_loss_db(matrix, 1, 2)[1]
    assert forward == pytest.approx(3.0, abs=1e-3)
    assert reverse == pytest.approx(10.0, abs=1e-3)
    assert rf.return_loss_db(matrix, 1)[1] == pytest.approx(-20.0, abs=1e-3)
    assert rf.return_loss_db(matrix, 2)[1] == pytest.approx(-14.0, abs=1e-3)
    assert np.degrees(np.angle(matrix[1, 1, 0])) == pytest.approx(-90.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file"):
        read_touchstone(tmp_path / "absent.s3p")


def test_garbled_file_fails(cases):
    with pytest.raises(TouchstoneError, match=r"garbled.s2p:5: '0.7O79' is not a number"):
        read_touchstone(cases / "garbled.s2p")


@pytest.mark.parametrize("text, message", [
    ("1.0 0.1 0 0.7 0 0.3 0 0.2 0\n", "data before the option line"),
    ("# GHZ S RI\n1.0 0.1 0 0.7 0 0.3 0 0.2 0\n", "lacks reference"),
    ("# GHZ S XY R 50\n1.0 0.1 0 0.7 0 0.3 0 0.2 0\n", "unknown option"),
    ("# GHZ Z RI R 50\n1.0 0.1 0 0.7 0 0.3 0 0.2 0\n", "only S"),
    ("# GHZ S RI R 50\n1.0 0.1 0 0.7 0 0.3 0 0.2\n", "has 8 values"),
    ("# GHZ S RI R 50\n1.0 0.1 0 0.7 0 0.3 0 0.2 0 0.1 0\n", "has 11 values"),
    ("# GHZ S RI R 50\n2.0 0.1 0 0.7 0 0.3 0 0.2 0\n1.0 0.1 0 0.7 0 0.3 0 0.2 0\n", "does not increase"),
    ("# GHZ S RI R 50\n! nothing\n", "no data"),
    ("! no option line at all\n", "no option line"),
])
def test_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.s2p"
    path.write_text(text)
    with pytest.raises(TouchstoneError, match=message):
        read_touchstone(path)


@pytest.mark.parametrize("form", ["RI", "MA", "DB"])
def test_three_port_round_trip(tmp_path, form):
    rng = np.random.default_rng(1)
    freq = np.array([2.3e9, 2.45e9, 2.6e9])
    matrix = (rng.uniform(0.05, 0.9, (3, 3, 3)) * np.exp(1j * rng.uniform(-3, 3, (3, 3, 3))))
    path = tmp_path / "net.s3p"
    write_touchstone(path, freq, matrix, form=form, unit="MHZ")
    assert len(path.read_text().splitlines()) == 1 + 3 * 3
    read_freq, read_matrix, _ = read_touchstone(path)
    assert np.allclose(read_freq, freq)
    assert np.allclose(read_matrix, matrix, rtol=1e-6, atol=1e-8)
    assert read_matrix[1, 2, 0] == pytest.approx(matrix[1, 2, 0], rel=1e-6)


def test_extension_sets_port_count(tmp_path):
    path = tmp_path / "net.txt"
    path.write_text("# GHZ S RI R 50\n")
    with pytest.raises(TouchstoneError, match="port count"):
        read_touchstone(path)
