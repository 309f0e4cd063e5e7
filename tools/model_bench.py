#!/usr/bin/env python3
"""Fit the hurpi_shunt elements to the extracted core at one corner and compare the model switch with the transistors."""

import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from hurpi import compression, figures, ngspice, rf, shunt_model, touchstone, wrdata  # noqa: E402

F0 = 2.45e9
NODES = ["ant", "txm", "txp", "rxm", "rxp"]
# node, element, units at the node
SHUNTS = [("txm", "tx_near", 2), ("txp", "tx_far", 1), ("rxm", "rx_near", 2), ("rxp", "rx_far", 1)]
CORE_PINS = ("t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well "
             "r1a_body r1a_well r1b_body r1b_well r2_body r2_well")

# drive levels of the swing run, in volts at the far unit's node. above about 5 v the stack's upper body
# drives its deep n-well through the junction between them, and the runs stop with "timestep too small"
STACK_LEVELS = [0.5, 3.0, 3.5, 4.0, 4.5]
SINGLE_LEVELS = [0.1, 0.7, 0.85, 1.0, 1.15]
LEVEL_NS = 5
WINDOW_NS = 2
# onset width over knee. the single device's is what two-parameter fits give over its levels, the stack's
# what they gave over runs to 6.5 v at ss_hot and 7 v at ff_hot, the corners where such runs finish
STACK_WIDTH = 0.06
SINGLE_WIDTH = 0.11

P1DB_POWERS = [0, 6, 12, 14, 17, 20, 22, 24, 26, 28, 30]
P1DB_STEP_NS = 10
P1DB_RAMP_NS = 2
P1DB_CORNER = "tt"
RECEIVE_DBM = 0
RECEIVE_NS = 20
TRANSISTOR_SWEEP_TOP_DBM = 22

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$")


class BenchError(RuntimeError):
    pass


def run_deck(folder, name, text, wanted=()):
    """Run one deck in its own folder. Returns the figures it echoed."""
    deck = folder / name / f"{name}.sp"
    try:
        log = ngspice.run(folder / name, name, text)
    except ngspice.SpiceError as error:
        raise BenchError(str(error)) from None
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [item for item in wanted if item not in found]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return found


def includes(header, netlist, *cells):
    lines = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines + [f".include {ROOT / 'cells' / cell}" for cell in cells]) + "\n"


def core_copy(prefix, gate, island, receive_gate, driven=()):
    """The extracted core with its well junctions, its rf nodes on 0 V sources but for driven, its drive on fixed levels."""
    pins = " ".join(f"{prefix}_{pin}" for pin in CORE_PINS.split())
    lines = [f"x{prefix} " + " ".join(f"{prefix}_{node}" for node in NODES)
             + f" {prefix}_g {prefix}_b {prefix}_r vdd 0 {pins} hurpi_core",
             f"x{prefix}_wells {pins} 0 hurpi_wells"]
    lines += [f"v{prefix}_{node} {prefix}_{node} 0 dc 0 ac 0" for node in NODES if node not in driven]
    lines += [f"v{prefix}_g {prefix}_g 0 {gate}", f"v{prefix}_b {prefix}_b 0 {island}",
              f"v{prefix}_r {prefix}_r 0 {receive_gate}"]
    return "\n".join(lines) + "\n"


def blocks_deck(header, netlist):
    open_elements = " ".join(f"{element}_{name}={value}" for _, element, _ in SHUNTS
                             for name, value in (("ron", "1e15"), ("con", "0"), ("coff", "0"), ("rp", "1e15")))
    levels = [("tx_gtx", "tx", "g"), ("tx_btx", "tx", "b"), ("tx_grx", "tx", "r"),
              ("rx_gtx", "rx", "g"), ("rx_btx", "rx", "b"), ("rx_grx", "rx", "r")]
    control = ["set num_threads=1", "op"]
    for level, copy, pin in levels:
        control += [f"let level = v({level})", f'echo "{level}_v = $&level"', f"alter @v{copy}_{pin}[dc] = $&level"]
    control += ["foreach node " + " ".join(NODES),
                "  foreach copy tx rx fix", "    alter @v{$copy}_{$node}[acmag] = 1", "  end",
                f"  ac lin 1 {F0:g} {F0:g}",
                "  foreach copy tx rx fix",
                "    let y = -i(v{$copy}_{$node})", "    let part = real(y)", '    echo "{$copy}_{$node}_re = $&part"',
                "    let part = imag(y)", '    echo "{$copy}_{$node}_im = $&part"',
                "    alter @v{$copy}_{$node}[acmag] = 0", "  end",
                "end"]
    for block in ("upper", "lower"):
        control += [f"let y = -i(v{block})", "let part = real(y)", f'echo "{block}_re = $&part"',
                    "let part = imag(y)", f'echo "{block}_im = $&part"']
    return f"""hurpi model fit: node admittances of the extracted core at {F0 / 1e9:g} ghz
{includes(header, netlist, "hurpi_wells.spice", "hurpi_model.spice")}
vdd vdd 0 {{vdd}}

* driver copies give each mode's gate and island levels
xdriver_tx vdd vdd tx_gtx tx_btx tx_grx vdd 0 hurpi_driver
xdriver_rx vdd 0 rx_gtx rx_btx rx_grx vdd 0 hurpi_driver

* core held in transmit and in receive
{core_copy("tx", 0, 1, "{vdd}")}
{core_copy("rx", "{vdd}", 0, 0)}
* the model's own parts: its core with open elements, and the tx unit's two blocks
xfix {" ".join(f"fix_{node}" for node in NODES)} 0 0 0 0 hurpi_model_core {open_elements} ant_wire=0
{chr(10).join(f"vfix_{node} fix_{node} 0 dc 0 ac 0" for node in NODES)}
xupper upper 0 hurpi_model_dc_block
vupper upper 0 dc 0 ac 1
xlower lower 0 0 hurpi_model_tx_lower
vlower lower 0 dc 0 ac 1

.control
{chr(10).join(control)}
.endc
.end
"""


def envelope(levels):
    points = ["0 0"]
    for index, level in enumerate(levels):
        points += [f"{index * LEVEL_NS + 1}n {level:.5g}", f"{(index + 1) * LEVEL_NS}n {level:.5g}"]
    return " ".join(points)


def swing_deck(header, netlist, levels):
    stop = len(STACK_LEVELS) * LEVEL_NS
    return f"""hurpi model fit: off units at rising swing
{includes(header, netlist, "hurpi_wells.spice")}
vdd vdd 0 {{vdd}}

* every unit off: tx gates and islands at the transmit levels, rx gates at the receive level
{core_copy("off", levels["tx_gtx_v"], levels["tx_btx_v"], levels["rx_grx_v"], driven=("txp", "rxp"))}
* far units driven
vstack_envelope stack_envelope 0 pwl({envelope(STACK_LEVELS)})
vsingle_envelope single_envelope 0 pwl({envelope(SINGLE_LEVELS)})
bstack off_txp 0 v = v(stack_envelope)*sin(2*pi*{F0:g}*time)
bsingle off_rxp 0 v = v(single_envelope)*sin(2*pi*{F0:g}*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save off_txp off_rxp i(bstack) i(bsingle)
tran 2p {stop}n 0 5p
wrdata swing.txt v(off_txp) i(bstack) v(off_rxp) i(bsingle)
.endc
.end
"""


def swing_conductances(path, count):
    """In-phase conductance at each level, into the node, and the measured amplitudes."""
    time, vectors, _ = wrdata.read_wrdata(path)
    if len(vectors) != 4:
        raise BenchError(f"{path}: {len(vectors)} vectors, the swing run writes 4")
    results = []
    for voltage, current in ((vectors[0], -vectors[1]), (vectors[2], -vectors[3])):
        conductances, amplitudes = [], []
        for index in range(count):
            stop = (index + 1) * LEVEL_NS * 1e-9
            value, amplitude = shunt_model.in_phase_conductance(time, voltage, current, F0,
                                                                stop - WINDOW_NS * 1e-9, stop)
            conductances.append(value)
            amplitudes.append(amplitude)
        results.append((np.array(amplitudes), np.array(conductances)))
    return results


def admittances(found):
    values = {}
    for copy in ("tx", "rx", "fix"):
        for node in NODES:
            values[copy, node] = complex(found[f"{copy}_{node}_re"], found[f"{copy}_{node}_im"])
    for block in ("upper", "lower"):
        values[block] = complex(found[f"{block}_re"], found[f"{block}_im"])
    return values


def fit(values):
    """Elements, the antenna wiring and the tx units' series blocks from the node admittances."""
    series = 1 / values["upper"] + 1 / values["lower"]
    elements = {}
    for node, element, units in SHUNTS:
        on, off = ("rx", "tx") if element.startswith("tx") else ("tx", "rx")
        elements[element] = shunt_model.fit_element(values[on, node], values[off, node], values["fix", node], units,
                                                    series if element.startswith("tx") else 0j)
    wire = (values["tx", "ant"] - values["fix", "ant"]).imag / (2 * math.pi * F0)
    if not wire >= 0:
        raise BenchError(f"the antenna node holds {wire:.4g} F beside the model's parts")
    return elements, wire, series


def parameters(elements, wire, knees):
    words = []
    for element, value in elements.items():
        words += [f"{element}_ron={value.ron:.6g}", f"{element}_con={value.con:.6g}",
                  f"{element}_coff={value.coff:.6g}", f"{element}_rp={value.rp:.6g}"]
    for kind, knee in knees.items():
        words += [f"{kind}_vknee={knee.vknee:.6g}", f"{kind}_vwidth={knee.vwidth:.6g}"]
    return " ".join(words + [f"ant_wire={wire:.6g}"])


# the model's driver starts from its mode, because its op otherwise needs gmin stepping
RECEIVE_NODESET = (".nodeset v(xdut.btx)=0 v(xdut.gtx)={0.97*vdd} v(xdut.grx)=0 v(xdut.xdriver.gate_top)={0.97*vdd} "
                   "v(xdut.xdriver.island_ground)={vdd}")


def transmit_nodeset():
    """The transmit nodeset of the transistor benches without its core nodes, which the model lacks."""
    text = (ROOT / "benches" / "transmit_nodeset.inc").read_text()
    statement = " ".join(line[1:] if line.startswith("+") else line for line in text.splitlines()
                         if not line.startswith("*"))
    terms = re.findall(r"v\([^)]*\)=\S+", statement)
    kept = [term for term in terms if ".xcore." not in term]
    if not statement.startswith(".nodeset") or not kept or len(kept) == len(terms):
        raise BenchError("benches/transmit_nodeset.inc no longer holds the driver and core nodes it did")
    return ".nodeset " + " ".join(kept)


def switch_deck(bench, header, netlist, model=None):
    """A whole-switch bench deck of the project with its includes resolved, on the transistors or on the model."""
    text = (ROOT / "benches" / bench).read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    title, rest = text.split("\n", 1)
    if model is not None:
        nodeset = f".include {ROOT}/benches/transmit_nodeset.inc\n"
        transmit = nodeset in rest
        substitutions = [(f".include {ROOT}/cells/hurpi_switch.spice\n", f".include {ROOT}/cells/hurpi_model.spice\n"),
                         ("xdut ant tx rx tx_en en vdd 0 hurpi_switch\n", f"xdut ant tx rx tx_en en vdd 0 hurpi_model {model}\n")]
        for old, new in substitutions:
            if rest.count(old) != 1:
                raise BenchError(f"benches/{bench} does not hold exactly one {old.strip()!r}")
            rest = rest.replace(old, new)
        rest = (transmit_nodeset() if transmit else RECEIVE_NODESET) + "\n" + rest.replace(nodeset, "")
        title = title.replace("hurpi ", "hurpi model ", 1)
    return f"{title}\n{includes(header, netlist)}{rest}"


def sp_figures(folder, name, mode):
    try:
        return figures.sp(folder / name / "hurpi.s3p", mode)
    except (figures.FigureError, touchstone.TouchstoneError, rf.RfError) as error:
        raise BenchError(f"{name}: {error}") from None


def transient_deck(header, netlist, model, title, mode, sources, record, stop):
    """A transient of the model switch in one mode, its pins driven by kit buffers and the rx port by the lna."""
    pdk = os.environ["PDK_ROOT"]
    tx_en, nodeset = ("{vdd}", transmit_nodeset()) if mode == "transmit" else ("0", RECEIVE_NODESET)
    names = " ".join(record)
    return f"""hurpi model {title}
{includes(header, netlist, "hurpi_model.spice", "hurpi_inductor.spice", "hurpi_wires.spice")}.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {ROOT}/benches/lna.inc

* {mode} mode
vdd vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}
ven en_in 0 {{vdd}}
vtx_en tx_en_in 0 {tx_en}
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi_model {model}
{nodeset}

{sources}
xlna rx vdd 0 lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {names}
tran 10p {stop}n 0 20p
wrdata {title.split(":")[0]}.txt {" ".join(f"v({name})" for name in record)}
.endc
.end
"""


def p1db_deck(header, netlist, model):
    points = ["0 0"]
    for index, power in enumerate(P1DB_POWERS):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        points += [f"{index * P1DB_STEP_NS + P1DB_RAMP_NS}n {amplitude:.6g}", f"{(index + 1) * P1DB_STEP_NS}n {amplitude:.6g}"]
    sources = f"""* power amplifier steps, antenna
vpa_env pa_env 0 pwl({" ".join(points)})
bpa pa 0 v = v(pa_env)*sin(2*pi*{F0:g}*time)
rpa pa pa_out 50
cpa pa_out tx 20p
rant ant_out 0 50
cant ant ant_out 20p"""
    return transient_deck(header, netlist, model, "p1db: transmit compression of the model switch, swept power",
                          "transmit", sources, ["ant_out", "pa"], len(P1DB_POWERS) * P1DB_STEP_NS)


def receive_deck(header, netlist, model):
    """A tone from the antenna in receive mode, a transient that a negative element capacitance would stop."""
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (RECEIVE_DBM / 10))
    sources = f"""* antenna source, the idle pa port
vant_env ant_env 0 pwl(0 0 {P1DB_RAMP_NS}n {amplitude:.6g})
bant source 0 v = v(ant_env)*sin(2*pi*{F0:g}*time)
rant source ant_in 50
cant ant_in ant 20p
rpa tx_out 0 50
cpa tx_out tx 20p"""
    return transient_deck(header, netlist, model, "receive: receive mode of the model switch, a tone from the antenna",
                          "receive", sources, ["rx", "source"], RECEIVE_NS)


def receive_figures(path):
    """Loss from the available power at the antenna to the lna over the last half of the record, and its length."""
    time, vectors, _ = wrdata.read_wrdata(path)
    if len(vectors) != 2:
        raise BenchError(f"{path}: {len(vectors)} vectors, the receive run writes 2")
    stop = RECEIVE_NS * 1e-9
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: the record stops at {time[-1] * 1e9:.3f} ns of {RECEIVE_NS} ns")
    output, source = vectors
    start = stop / 2
    pin = compression.dbm(compression.fundamental_amplitude(time, source, F0, start, stop) / 2)
    pout = compression.dbm(compression.fundamental_amplitude(time, output, F0, start, stop))
    return {"model_rx_transient_loss_db": float(pin - pout), "model_rx_transient_ns": float(time[-1] * 1e9)}


def p1db_figures(path):
    """Model P1dB over the sweep, the gain drop at the transistor sweep's top and the small-signal loss."""
    time, vectors, _ = wrdata.read_wrdata(path)
    if len(vectors) != 2:
        raise BenchError(f"{path}: {len(vectors)} vectors, the p1db run writes 2")
    output, source = vectors
    pin, pout = [], []
    for index in range(len(P1DB_POWERS)):
        stop = (index + 1) * P1DB_STEP_NS * 1e-9
        start = stop - P1DB_STEP_NS * 1e-9 / 2
        pin.append(float(compression.dbm(compression.fundamental_amplitude(time, source, F0, start, stop) / 2)))
        pout.append(float(compression.dbm(compression.fundamental_amplitude(time, output, F0, start, stop))))
    gain = np.subtract(pout, pin)
    small = float(np.mean(gain[:3]))
    result = {"model_p1db_small_signal_loss_db": -small,
              "model_p1db_sweep_top_dbm": pin[-1],
              "model_gain_drop_22dbm_db": small - float(gain[P1DB_POWERS.index(TRANSISTOR_SWEEP_TOP_DBM)])}
    try:
        result["model_p1db_dbm"] = compression.input_p1db(pin, pout)
        result["model_p1db_compressed"] = 1
    except compression.NotCompressed:
        result["model_p1db_dbm"] = pin[-1]
        result["model_p1db_compressed"] = 0
    return result


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's settings are missing or unreadable: {error}") from None

    # block runs of the extracted core
    level_names = [f"{copy}_{pin}_v" for copy in ("tx", "rx") for pin in ("gtx", "btx", "grx")]
    node_names = [f"{copy}_{node}_{part}" for copy in ("tx", "rx", "fix") for node in NODES for part in ("re", "im")]
    found = run_deck(folder, "blocks", blocks_deck(header, netlist),
                     level_names + node_names + ["upper_re", "upper_im", "lower_re", "lower_im"])
    modes = (found["tx_gtx_v"] < 0.1 * vdd and found["tx_grx_v"] > 0.9 * vdd and 0.3 * vdd < found["tx_btx_v"] < 0.8 * vdd
             and found["rx_gtx_v"] > 0.8 * vdd and found["rx_btx_v"] < 0.1 * vdd and found["rx_grx_v"] < 0.1 * vdd)
    if not modes:
        raise BenchError("the driver copies of the block run are not in transmit and receive, see blocks/blocks.log")
    values = admittances(found)
    elements, wire, series = fit(values)

    run_deck(folder, "swing", swing_deck(header, netlist, found))
    try:
        (stack_amplitude, stack_g), (single_amplitude, single_g) = swing_conductances(folder / "swing" / "swing.txt",
                                                                                      len(STACK_LEVELS))
        far_tx = elements["tx_far"]
        element_impedance = 1 / (1 / far_tx.rp + 2j * math.pi * F0 * far_tx.coff)
        transfer = abs(element_impedance / (element_impedance + series))
        knees = {"tx": shunt_model.fit_knee(stack_amplitude, stack_g, 1 / far_tx.ron, transfer, STACK_WIDTH),
                 "rx": shunt_model.fit_knee(single_amplitude, single_g, 1 / elements["rx_far"].ron, 1.0, SINGLE_WIDTH)}
    except (shunt_model.FitError, compression.CompressionError, ValueError) as error:
        raise BenchError(f"swing run: {error}") from None
    model = parameters(elements, wire, knees)

    # whole switch, transistors and model
    results = {}
    for mode in ("tx", "rx"):
        bench = f"sp_{mode}.sp"
        run_deck(folder, f"transistor_{mode}", switch_deck(bench, header, netlist))
        run_deck(folder, f"model_{mode}", switch_deck(bench, header, netlist, model))
        results["transistor", mode] = sp_figures(folder, f"transistor_{mode}", mode)
        results["model", mode] = sp_figures(folder, f"model_{mode}", mode)

    printed = {"tx_il_error_db": abs(results["model", "tx"]["il_db"] - results["transistor", "tx"]["il_db"])}
    for name, value in elements.items():
        printed |= {f"{name}_ron_ohm": value.ron, f"{name}_con_ff": value.con * 1e15,
                    f"{name}_con_fitted_ff": value.con_fitted * 1e15,
                    f"{name}_coff_ff": value.coff * 1e15, f"{name}_rp_kohm": value.rp / 1e3}
    for kind in ("tx", "rx"):
        ron, rp = shunt_model.worst(elements, f"{kind}_")
        printed |= {f"{kind}_unit_ron_ohm": ron, f"{kind}_unit_rp_kohm": rp / 1e3}
    for kind, knee in knees.items():
        printed |= {f"{kind}_vknee_v": knee.vknee, f"{kind}_vwidth_v": knee.vwidth, f"{kind}_knee_bound": int(knee.bound)}
    printed["ant_wire_ff"] = wire * 1e15
    printed |= {"voff_v": found["tx_btx_v"], "gtx_on_v": found["rx_gtx_v"],
                "tx_swing_small_g_ratio": stack_g[0] / (values["tx", "txp"] - values["fix", "txp"]).real,
                "rx_swing_small_g_ratio": single_g[0] / (values["rx", "rxp"] - values["fix", "rxp"]).real,
                "tx_swing_top_v": stack_amplitude[-1], "rx_swing_top_v": single_amplitude[-1],
                "tx_swing_top_excess_pct": 100 * (stack_g[-1] / stack_g[0] - 1),
                "rx_swing_top_excess_pct": 100 * (single_g[-1] / single_g[0] - 1)}
    for source in ("model", "transistor"):
        printed |= {f"{source}_tx_il_db": results[source, "tx"]["il_db"],
                    f"{source}_rx_il_db": results[source, "rx"]["il_db"],
                    f"{source}_iso_db": results[source, "tx"]["iso_db"],
                    f"{source}_rl_tx_mode_db": results[source, "tx"]["rl_db"],
                    f"{source}_rl_rx_mode_db": results[source, "rx"]["rl_db"]}
    printed["rx_il_error_db"] = abs(printed["model_rx_il_db"] - printed["transistor_rx_il_db"])
    printed["iso_error_db"] = abs(printed["model_iso_db"] - printed["transistor_iso_db"])

    # a receive-mode transient of the model, which must run to its end
    run_deck(folder, "model_receive", receive_deck(header, netlist, model))
    try:
        printed |= receive_figures(folder / "model_receive" / "receive.txt")
    except (compression.CompressionError, wrdata.WrdataError) as error:
        raise BenchError(f"model receive: {error}") from None

    # model compression at the typical corner
    if corner == P1DB_CORNER:
        run_deck(folder, "model_p1db", p1db_deck(header, netlist, model))
        try:
            printed |= p1db_figures(folder / "model_p1db" / "p1db.txt")
        except compression.CompressionError as error:
            raise BenchError(f"model p1db: {error}") from None

    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    print(f"model parameters at {corner}, each element per unit, wiring of its node included")
    if corner == P1DB_CORNER:
        state = "compresses" if printed["model_p1db_compressed"] else "does not compress"
        print(f"the model {state} by 1 dB within its sweep to {printed['model_p1db_sweep_top_dbm']:.1f} dBm; "
              f"the transistor p1db bench sweeps to {TRANSISTOR_SWEEP_TOP_DBM} dBm and prints that top as a lower bound "
              "where its gain has not fallen by 1 dB")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, shunt_model.FitError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
