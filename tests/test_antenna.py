import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import antenna  # noqa: E402

CLEAN = """Running antenna checks.
antennacheck finished.
antenna feedback: 0
"""

FAILED = """Running antenna checks.
Cell: hurpi_driver_logic_nfet_1_23
Antenna violation detected at plane metal4 contact
Effective antenna ratio 8011.81 > limit 2714
Gate rect (3917 916) to (3953 1116)
Antenna rect (2376 9876) to (8296 9924)
antennacheck finished.
antenna feedback: 3025
"""


def test_clean_log_has_no_violation():
    assert antenna.parse(CLEAN) == ([], 0)


def test_violation_is_read_with_its_ratio():
    violations, feedback = antenna.parse(FAILED)
    assert violations == [("hurpi_driver_logic_nfet_1_23", "metal4 contact", 8011.81, 2714.0)]
    assert feedback == 3025


@pytest.mark.parametrize("text", ["", CLEAN.replace("antennacheck finished.\n", ""),
                                  CLEAN.replace("antenna feedback: 0\n", ""),
                                  FAILED.replace("Effective antenna ratio", "Ratio")])
def test_incomplete_log_fails(text):
    with pytest.raises(antenna.AntennaError):
        antenna.parse(text)
