#!/usr/bin/env python3
"""RMS current of the drawn core's RF current paths against the kit's limits, in transmit and in receive."""

import argparse
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from hurpi import current, ngspice, wrdata  # noqa: E402

F0 = 2.45e9
PERIOD = 1 / F0
LEVELS_DBM = (17, 20)
SPEC_DBM = 17
PATHS = ROOT / "build" / "gds" / "hurpi_core_paths.json"
LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# each level, in rf periods from its start: ramp, settling, then two windows compared with each other
RAMP_PERIODS = 4
SETTLE_PERIODS = 24
WINDOW_PERIODS = 10
LEVEL_PERIODS = SETTLE_PERIODS + 2 * WINDOW_PERIODS
STEPS_PER_PERIOD = 40

# the off-core inductors are elements too, for the paths that feed a node from its pad
INDUCTORS = ("lt1", "lt2", "lr1", "lr2")
ELEMENTS = list(current.UNITS) + list(current.NODE_CAPACITORS) + list(INDUCTORS)
LEVEL_NODES = ("gtx", "btx", "grx")
ISLAND = "xs_t1a_d1"
# current into a node from its two inductors against the probed elements there. the rest is the rf net's own
# wiring capacitance to vss, which no element holds. probed as well in one run at tt, both shares read 0.9997 to 1.0000
NODES_CHECKED = {"txm": (("lt1", 1), ("lt2", -1), ("t1a", "t1b", "c_txm")),
                 "rxm": (("lr1", 1), ("lr2", -1), ("r1a", "r1b", "c_rxm"))}



class BenchError(RuntimeError):
    pass


def amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source with that available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def windows(index):
    """Start times of the first and second window of one level."""
    first = (index * LEVEL_PERIODS + SETTLE_PERIODS) * PERIOD
    return first, first + WINDOW_PERIODS * PERIOD


def envelope():
    points = ["0 0"]
    for index, level in enumerate(LEVELS_DBM):
        start = index * LEVEL_PERIODS * PERIOD
        points += [f"{(start + RAMP_PERIODS * PERIOD) * 1e9:.6g}n {amplitude(level):.6g}",
                   f"{(index + 1) * LEVEL_PERIODS * PERIOD * 1e9:.6g}n {amplitude(level):.6g}"]
    return " ".join(points)


def vector(element):
    if element in INDUCTORS:
        return f"i(l.xdut.x{element}.l1)"
    return f"i(v.xdut.xcore.vprobe_{element})"


def record():
    """Vectors written by each run, in order."""
    vectors = [vector(element) for element in ELEMENTS]
    vectors += [f"v(xdut.{node})" for node in LEVEL_NODES] + [f"v(xdut.xcore.{ISLAND})"]
    return vectors


def deck(mode, header, netlist):
    pdk = os.environ["PDK_ROOT"]
    transmit = mode == "transmit"
    nodeset = f".include {ROOT}/benches/transmit_nodeset.inc\n" if transmit else ""
    if transmit:
        ports = """rpa source pa_out 50
cpa pa_out tx 20p
rant ant_out 0 50
cant ant ant_out 20p"""
    else:
        ports = """rant source ant_in 50
cant ant_in ant 20p
rpa tx_out 0 50
cpa tx_out tx 20p"""
    stop = len(LEVELS_DBM) * LEVEL_PERIODS * PERIOD
    vectors = " ".join(record())
    return f"""hurpi current: {mode} mode, rf current of the core's shunt units and node capacitors
.include {header}
.include {netlist}
.include {ROOT}/cells/hurpi_switch.spice
.include {ROOT}/cells/hurpi_inductor.spice
.include {ROOT}/cells/hurpi_wells.spice
.include {ROOT}/cells/hurpi_wires.spice
{nodeset}.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {ROOT}/benches/lna.inc

* {mode} mode
vdd vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}
ven en_in 0 {{vdd}}
vtx_en tx_en_in 0 {"{vdd}" if transmit else "0"}
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi_switch

* source at {"tx" if transmit else "ant"}, {" then ".join(f"{level} dbm" for level in LEVELS_DBM)} available
venvelope envelope 0 pwl({envelope()})
bsource source 0 v = v(envelope)*sin(2*pi*{F0:g}*time)
{ports}
xlna rx vdd 0 lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran {PERIOD / STEPS_PER_PERIOD:.4g} {stop:.6g} 0 {PERIOD / STEPS_PER_PERIOD:.4g}
wrdata {mode}.txt {vectors}
.endc
.end
"""


def run(folder, mode, header, netlist):
    place = folder / mode
    try:
        ngspice.run(place, mode, deck(mode, header, netlist))
    except ngspice.SpiceError as error:
        raise BenchError(str(error)) from None
    try:
        time, vectors, names = wrdata.read_wrdata(place / f"{mode}.txt", single_scale=True)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None
    expected = record()
    if names is None or [name.lower() for name in names] != [name.lower() for name in expected]:
        raise BenchError(f"{mode}.txt holds {names}, the run writes {expected}")
    stop = len(LEVELS_DBM) * LEVEL_PERIODS * PERIOD
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{mode}.txt stops at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return time, dict(zip(expected, vectors))


def measure(mode, time, vectors, vdd):
    """Per level: each element's RMS current in mA over both windows, and the figures that show the state."""
    def rms(values, start):
        return current.rms(time, values, F0, start, WINDOW_PERIODS) * 1e3

    def mean(values, start):
        return current.mean(time, values, F0, start, WINDOW_PERIODS)

    levels = {}
    for index, level in enumerate(LEVELS_DBM):
        first, second = windows(index)
        found = {"currents": {}, "first": {}, "printed": {}}
        for element in ELEMENTS:
            found["first"][element] = rms(vectors[vector(element)], first)
            found["currents"][element] = rms(vectors[vector(element)], second)
        printed = found["printed"]
        gates = {node: mean(vectors[f"v(xdut.{node})"], second) for node in LEVEL_NODES}
        if mode == "transmit":
            right = gates["gtx"] < 0.1 * vdd and gates["grx"] > 0.9 * vdd and 0.3 * vdd < gates["btx"] < 0.8 * vdd
        else:
            right = gates["gtx"] > 0.8 * vdd and gates["grx"] < 0.1 * vdd and gates["btx"] < 0.1 * vdd
        if not right:
            raise BenchError(f"the driver is not in {mode} mode at {level} dBm: "
                             + ", ".join(f"{node} {value:.3f} V" for node, value in gates.items()))
        printed |= {f"{node}_v": value for node, value in gates.items()}
        if mode == "transmit":
            island = [mean(vectors[f"v(xdut.xcore.{ISLAND})"], start) for start in (first, second)]
            printed["d1_v"] = island[1]
            printed["d1_slope_v_per_us"] = (island[1] - island[0]) / (WINDOW_PERIODS * PERIOD * 1e6)
        for node, (feed, leave, elements) in NODES_CHECKED.items():
            inflow = feed[1] * vectors[vector(feed[0])] + leave[1] * vectors[vector(leave[0])]
            probed = sum(vectors[vector(element)] for element in elements)
            printed[f"{node}_probed_share"] = rms(probed, second) / rms(inflow, second)
        printed["settle_pct"] = max(100 * abs(found["currents"][element] / found["first"][element] - 1)
                                    for element in ELEMENTS)
        levels[level] = found
    return levels


def identifier(text):
    return re.sub(r"\W+", "_", text).strip("_").lower()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--paths", default=str(PATHS), help="path table of the drawing")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        lef = pathlib.Path(os.environ["PDK_ROOT"]) / LEF
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's settings are missing or unreadable: {error}") from None

    # limits and paths first, so a missing table fails before any simulation
    limits = current.read_limits(lef)
    paths = current.read_paths(args.paths)
    unknown = sorted({element for path in paths for element in path.carries} - set(ELEMENTS))
    if unknown:
        raise BenchError(f"{args.paths} names {', '.join(unknown)}, the bench simulates {', '.join(ELEMENTS)}")

    probed, moved = current.probe_netlist(netlist.read_text())
    copy = folder / "cells_probed.spice"
    copy.write_text(probed)

    results = {}
    printed = {}
    for mode in ("transmit", "receive"):
        time, vectors = run(folder, mode, header, copy)
        for level, found in measure(mode, time, vectors, vdd).items():
            prefix = f"{mode}_{level}dbm"
            for element, value in found["currents"].items():
                printed[f"{prefix}_{element}_ma"] = value
            printed |= {f"{prefix}_{name}": value for name, value in found["printed"].items()}
            late = current.assess(paths, limits, found["currents"])
            early = current.assess(paths, limits, found["first"])
            printed[f"{prefix}_ratio_first_window"] = current.worst(early).ratio
            printed[f"{prefix}_ratio"] = current.worst(late).ratio
            results[mode, level] = late

    lines = [f"rf current of the drawn core at {corner}, from {args.paths}",
             "terminals moved onto probes, devices and wiring capacitors: "
             + ", ".join(f"{element} {count}" for element, count in moved.items())]
    for level in LEVELS_DBM:
        nets = {}
        for mode in ("transmit", "receive"):
            for net, result in current.worst_by_net(results[mode, level]).items():
                if net not in nets or result.ratio > nets[net][1].ratio:
                    nets[net] = (mode, result)
        for net, (mode, result) in sorted(nets.items()):
            name = identifier(net)
            printed |= {f"net_{name}_{level}dbm_ma": result.current_ma, f"net_{name}_{level}dbm_limit_ma": result.limit_ma,
                        f"net_{name}_{level}dbm_ratio": result.ratio}
            lines.append(f"worst path, net {net}, {level} dBm: {result.path.name} ({result.path.layer}), {mode} mode")
        mode, result = max(nets.values(), key=lambda item: item[1].ratio)
        suffix = "" if level == SPEC_DBM else f"_{level}dbm"
        printed[f"rf_current_density{suffix}"] = result.ratio
        lines.append(f"worst path at {level} dBm: {result.path.name} ({result.path.layer}, net {result.path.net}), "
                     f"{mode} mode, {result.current_ma:.2f} mA against {result.limit_ma:.2f} mA")

    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    print("\n".join(lines))
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, current.CurrentError, OSError) as error:
        print(f"current_bench: {error}", file=sys.stderr)
        sys.exit(1)
