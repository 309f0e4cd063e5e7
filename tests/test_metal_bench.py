import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import metal_bench  # noqa: E402
from budget_runs import RunError  # noqa: E402

NETLIST = """.subckt hurpi_core rxm vss
X1 rxm__t1 g vss__t2 b sky130_fd_pr__nfet_01v8 w=6.4 l=0.15
Rw1 rxm rxm__n1 0.2
Rw2 rxm__n1 rxm__t1 28.1
Rw3 vss vss__t2 87.0
Rw4 vss vss__n9 2e14
C1 rxm vss 1e-15
.ends hurpi_core
"""


def values(text):
    return {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("R")}


def test_finger_lumps_only():
    text, count = metal_bench.shorted(NETLIST, True)
    assert count == 2
    assert values(text) == {"Rw1": "0.2", "Rw2": metal_bench.SHORT, "Rw3": metal_bench.SHORT, "Rw4": "2e14"}


def test_every_resistor_but_the_opens():
    text, count = metal_bench.shorted(NETLIST, False)
    assert count == 3
    assert values(text)["Rw1"] == metal_bench.SHORT
    assert values(text)["Rw4"] == "2e14"
    assert "C1 rxm vss 1e-15" in text


def test_capacitance_only_netlist_fails():
    with pytest.raises(RunError):
        metal_bench.shorted(".subckt hurpi_core a b\nC1 a b 1e-15\n.ends\n", False)
