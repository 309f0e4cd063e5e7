import json
import math
import pathlib
import sys

import numpy as np
import pytest

from hurpi import current

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import current_table  # noqa: E402

# the kit's layout of a technology LEF, with unequal figures so that a swapped or misread one shows
LEF = """PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS

LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;          # LI 1
END li1

LAYER mcon
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.36 ; # mA per via Iavg_max at Tj = 90oC
END mcon

LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um Iavg_max at Tj = 90oC
  ACCURRENTDENSITY RMS 6.1 ; # mA/um Irms_max at Tj = 90oC
END met1

LAYER via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via2

LAYER met5
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 10.17 ;
  ACCURRENTDENSITY RMS 22.34 ;
END met5

VIA M1M2_PR DEFAULT
  LAYER mcon ;
    RECT -0.1 -0.1 0.1 0.1 ;
END M1M2_PR
"""

TABLE = {"paths": [
    {"name": "r1a drain strips", "net": "rxm", "layer": "met1", "width_um": 0.23, "parallel": 5, "carries": {"r1a": 1.0}},
    {"name": "r1a source tie via2", "net": "vss", "layer": "via2", "cuts": 2, "carries": {"r1a": 1.0}},
    {"name": "rx vss return", "net": "vss", "layer": "met5", "width_um": 30.0, "parallel": 1,
     "carries": {"r1a": 1.0, "r2": 0.5}},
]}


def write(path, text):
    path.write_text(text)
    return path


def table(tmp_path, paths):
    return write(tmp_path / "paths.json", json.dumps({"paths": paths}))


def test_limits_of_a_lef(tmp_path):
    limits = current.read_limits(write(tmp_path / "nom.tlef", LEF))
    assert limits["met1"] == current.Limit(current.METAL, 6.1)
    assert limits["met5"] == current.Limit(current.METAL, 22.34)
    assert limits["mcon"] == current.Limit(current.CUT, 0.36)
    assert limits["via2"] == current.Limit(current.CUT, 0.48)
    assert "li1" not in limits


@pytest.mark.parametrize("change", [("RMS 6.1 ;", "RMS six ;"), ("RMS 6.1 ;", "RMS\n  FREQUENCY 1 ;"),
                                    ("END met1\n", ""), ("RMS 6.1 ;", "RMS 0 ;")])
def test_garbled_lef_fails(tmp_path, change):
    path = write(tmp_path / "nom.tlef", LEF.replace(*change))
    with pytest.raises(current.CurrentError):
        current.read_limits(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(current.CurrentError, match="cannot read"):
        current.read_limits(tmp_path / "absent.tlef")
    with pytest.raises(current.CurrentError, match="no metal and via"):
        current.read_limits(write(tmp_path / "empty.tlef", "VERSION 5.7 ;\n"))


def record(freq, periods, offset=0.0, amplitude=2.0, seed=3):
    # uneven steps, as ngspice takes them
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, periods * 40) / freq / 40
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time, offset + amplitude * np.sin(2 * np.pi * freq * time + 0.4)


def test_rms_and_mean_of_a_tone():
    freq = 2.45e9
    time, values = record(freq, 30)
    assert current.rms(time, values, freq, 3.3e-9, 10) == pytest.approx(2.0 / math.sqrt(2), rel=1e-3)
    time, values = record(freq, 30, offset=-0.5)
    assert current.rms(time, values, freq, 3.3e-9, 10) == pytest.approx(math.sqrt(0.25 + 2.0), rel=1e-3)
    assert current.mean(time, values, freq, 3.3e-9, 10) == pytest.approx(-0.5, abs=2e-3)


def test_rms_window_must_fit():
    freq = 2.45e9
    time, values = record(freq, 10)
    with pytest.raises(current.CurrentError, match="not inside"):
        current.rms(time, values, freq, 1e-9, 10)
    with pytest.raises(current.CurrentError, match="whole period"):
        current.rms(time, values, freq, 0.0, 0)
    with pytest.raises(current.CurrentError, match="samples"):
        current.rms(time[::4], values[::4], freq, 0.0, 5)


def test_ratios_of_metal_and_via(tmp_path):
    limits = current.read_limits(write(tmp_path / "nom.tlef", LEF))
    paths = current.read_paths(table(tmp_path, TABLE["paths"]))
    results = {result.path.name: result for result in current.assess(paths, limits, {"r1a": 14.0, "r2": 4.0})}
    strips = results["r1a drain strips"]
    assert strips.current_ma == pytest.approx(14.0 / 5)
    assert strips.limit_ma == pytest.approx(0.23 * 6.1)
    assert strips.ratio == pytest.approx(14.0 / 5 / (0.23 * 6.1))
    assert results["r1a source tie via2"].ratio == pytest.approx(14.0 / (2 * 0.48))
    assert results["rx vss return"].current_ma == pytest.approx(14.0 + 0.5 * 4.0)
    assert results["rx vss return"].ratio == pytest.approx(16.0 / (30.0 * 22.34))


def test_worst_in_both_orders(tmp_path):
    limits = current.read_limits(write(tmp_path / "nom.tlef", LEF))
    paths = [
        {"name": "r1a strips", "net": "rxm", "layer": "met1", "width_um": 1.0, "parallel": 1, "carries": {"r1a": 1.0}},
        {"name": "r2 strips", "net": "rxp", "layer": "met1", "width_um": 1.0, "parallel": 1, "carries": {"r2": 1.0}},
        {"name": "r2 tie", "net": "rxp", "layer": "via2", "cuts": 20, "carries": {"r2": 1.0}},
    ]
    for forward in (True, False):
        ordered = current.read_paths(table(tmp_path, paths if forward else paths[::-1]))
        results = current.assess(ordered, limits, {"r1a": 3.0, "r2": 4.0})
        assert current.worst(results).path.name == "r2 strips"
        assert current.worst(results).ratio == pytest.approx(4.0 / 6.1)
        by_net = current.worst_by_net(results)
        assert by_net["rxm"].path.name == "r1a strips"
        assert by_net["rxp"].path.name == "r2 strips"
        results = current.assess(ordered, limits, {"r1a": 4.0, "r2": 3.0})
        assert current.worst(results).path.name == "r1a strips"


@pytest.mark.parametrize("case", ["no limit", "no current", "width on a cut", "cuts on a metal"])
def test_assessment_failures(tmp_path, case):
    limits = current.read_limits(write(tmp_path / "nom.tlef", LEF))
    entry = {"name": "piece", "net": "rxm", "layer": "met1", "width_um": 1.0, "parallel": 1, "carries": {"r1a": 1.0}}
    currents = {"r1a": 1.0}
    if case == "no limit":
        entry["layer"] = "li1"
    elif case == "no current":
        currents = {"r2": 1.0}
    elif case == "width on a cut":
        entry["layer"] = "via2"
    else:
        entry = {"name": "piece", "net": "rxm", "layer": "met1", "cuts": 4, "carries": {"r1a": 1.0}}
    paths = current.read_paths(table(tmp_path, [entry]))
    with pytest.raises(current.CurrentError):
        current.assess(paths, limits, currents)


@pytest.mark.parametrize("change", [
    {"carries": {}}, {"carries": {"r1a": -1.0}}, {"width_um": 0}, {"parallel": 2.5}, {"name": ""},
    {"width_um": "wide"}, {"cuts": 3}, {"colour": "red"}, {"net": "rx m"}])
def test_garbled_table_fails(tmp_path, change):
    entry = dict(TABLE["paths"][0], **change)
    with pytest.raises(current.CurrentError):
        current.read_paths(table(tmp_path, [entry]))


def test_missing_or_broken_table_fails(tmp_path):
    with pytest.raises(current.CurrentError, match="cannot read"):
        current.read_paths(tmp_path / "absent.json")
    with pytest.raises(current.CurrentError, match="not JSON"):
        current.read_paths(write(tmp_path / "broken.json", '{"paths": [}'))
    with pytest.raises(current.CurrentError, match="twice"):
        current.read_paths(table(tmp_path, [TABLE["paths"][0], TABLE["paths"][0]]))
    with pytest.raises(current.CurrentError, match="non-empty"):
        current.read_paths(table(tmp_path, []))


def test_the_long_finger_table_reads(cases):
    paths = current.read_paths(cases / "core_paths_long_fingers.json")
    elements = {element for path in paths for element in path.carries}
    assert elements == set(current.UNITS) | set(current.NODE_CAPACITORS)


CORE = """* extracted
.subckt hurpi_core ant txm txp rxm rxp gtx btx grx vdd vss t1a_body1 t1b_body1 t2_body1 r1a_body r1b_body r2_body
X0 txm xs_t1a_d1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 xs_t1b_d1 txm sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 txp xs_t2_d1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 txm t1a_body1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 rxm xs_r1a_gate vss r1a_body sky130_fd_pr__nfet_01v8
+ ad=5.28 pd=32.33 as=5.28 ps=32.33 w=32 l=0.15
X5 vss xs_r1b_gate rxm r1b_body sky130_fd_pr__nfet_01v8 w=32 l=0.15
X6 rxp xs_r2_gate vss r2_body sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=10
X7 ant vss sky130_fd_pr__cap_mim_m3_1 l=21.5 w=21.5
X8 txm vss sky130_fd_pr__cap_mim_m3_1 l=12.5 w=12.5
X9 vss_uq1 rxm sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X10 xs_t1a_s2 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 txm xs_t1a_d1 1.4e-12
C1 rxm vss 1.5e-13
C2 txp xs_t1a_d1 1e-16
.ends hurpi_core
.subckt hurpi_driver en tx_en gtx btx grx vdd vss
X0 rxm a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hurpi_driver
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line[0] in "XCv"}


def test_probes_split_each_element():
    text, moved = current.probe_netlist(CORE)
    lines = lines_of(text.split(".ends hurpi_core")[0])
    assert moved == {"t1a": 3, "t1b": 1, "t2": 1, "r1a": 1, "r1b": 1, "r2": 1, "c_ant": 1, "c_txm": 1, "c_rxm": 1}
    assert lines["X0"].startswith("X0 probe_t1a xs_t1a_d1 ")
    assert lines["X1"].startswith("X1 xs_t1b_d1 probe_t1b ")
    assert lines["X3"].startswith("X3 probe_t1a t1a_body1 ")
    assert lines["X4"].startswith("X4 probe_r1a xs_r1a_gate vss r1a_body ") and "ps=32.33" in lines["X4"]
    assert lines["X5"].startswith("X5 vss xs_r1b_gate probe_r1b ")
    assert lines["X9"].startswith("X9 vss_uq1 probe_c_rxm ")
    assert lines["C0"] == "C0 probe_t1a xs_t1a_d1 1.4e-12"
    # wiring to vss and coupling from another arm stay where they are
    assert lines["C1"] == "C1 rxm vss 1.5e-13" and lines["C2"] == "C2 txp xs_t1a_d1 1e-16"
    assert lines["X10"] == "X10 xs_t1a_s2 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30"
    assert "vprobe_r1b rxm probe_r1b 0" in text and "vprobe_c_ant ant probe_c_ant 0" in text
    assert "X0 rxm a vss vss" in text.split(".ends hurpi_core")[1]


@pytest.mark.parametrize("change", [("X6 rxp xs_r2_gate", "X6 rxm xs_r2_gate"), ("X7 ant vss", "X7 ant vssx"),
                                    (".subckt hurpi_core", ".subckt hurpi_core_old"), ("C2 txp", "C2 probe_x")])
def test_probe_failures(change):
    with pytest.raises(current.CurrentError):
        current.probe_netlist(CORE.replace(*change))


def test_current_table_needs_each_figure(tmp_path):
    log = tmp_path / "spec" / "current" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("worst path, net vss, 17 dBm: r1a tie (via2), transmit mode\n"
                   "worst path, net vss, 20 dBm: r1a tie (via2), transmit mode\n"
                   "rf_current_density = 14.2\nnet_vss_17dbm_ma = 13.6\nnet_vss_17dbm_limit_ma = 0.96\n")
    output = tmp_path / "out.rst"
    assert current_table.main([str(tmp_path), "--run", "x", "--corners", "tt", "--output", str(output)]) == 1
    assert not output.exists()


def test_current_table_of_two_corners(tmp_path):
    for corner, scale in (("tt", 1.0), ("ff_hot", 2.0)):
        figures = {"rf_current_density": 14.2 * scale, "rf_current_density_20dbm": 20.0 * scale}
        lines = []
        for level in (17, 20):
            lines += [f"worst path, net vss, {level} dBm: r1a tie, near pad (via2), transmit mode",
                      f"worst path, net xs_t1a_d1, {level} dBm: t1a drain strips (met1), receive mode"]
            figures |= {f"net_vss_{level}dbm_ma": 13.6 * scale, f"net_vss_{level}dbm_limit_ma": 0.96,
                        f"net_xs_t1a_d1_{level}dbm_ma": 2.3, f"net_xs_t1a_d1_{level}dbm_limit_ma": 1.403,
                        f"transmit_{level}dbm_d1_v": 1.015, f"transmit_{level}dbm_d1_slope_v_per_us": -0.01}
            figures |= {f"{mode}_{level}dbm_settle_pct": 0.05 for mode in ("transmit", "receive")}
        log = tmp_path / "spec" / "current" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("\n".join(lines + [f"{name} = {value:g}" for name, value in figures.items()]) + "\n")
    output = tmp_path / "out.rst"
    assert current_table.main([str(tmp_path), "--run", "x", "--corners", "tt,ff_hot", "--output", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. generated by tools/current_table.py")
    row = next(line for line in text.splitlines() if line.startswith("17") and " vss " in line)
    assert "13.60 / 0.96 (14.17)" in row and "27.20 / 0.96 (28.33)" in row
    assert row.index("13.60") < row.index("27.20") and "r1a tie, near pad (via2, transmit)" in row
