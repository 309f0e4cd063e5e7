import numpy as np
import pytest

from hurpi.wrdata import WrdataError, read_wrdata


def test_paired_with_names(tmp_path):
    path = tmp_path / "paired.txt"
    path.write_text(" time v(ant) time v(rx)\n 0 1 0 2\n 1e-9 3 1e-9 4\n")
    x, ys, names = read_wrdata(path)
    assert np.allclose(x, [0, 1e-9])
    assert np.allclose(ys, [[1, 3], [2, 4]])
    assert names == ["v(ant)", "v(rx)"]


def test_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" time v(ant) v(rx) v(tx)\n 0 1 2 3\n 1e-9 4 5 6\n")
    x, ys, names = read_wrdata(path)
    assert ys.shape == (3, 2) and names == ["v(ant)", "v(rx)", "v(tx)"]
    assert np.allclose(ys[2], [3, 6])


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" time v(a)\n", "no data"),
    ("0 1 0 2\n1e-9 3 1e-9\n", "3 columns"),
    ("0 1 0 2\n1e-9 x 1e-9 4\n", "non-numeric"),
    ("0 1 2\n1e-9 3 4\n", "even count"),
    ("0 1 0 2\n1e-9 3 2e-9 4\n", "share one scale"),
    ("0 1\n2e-9 3\n1e-9 4\n", "not increasing"),
    ("0 nan\n1e-9 3\n", "nan"),
])
def test_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WrdataError, match=message):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
