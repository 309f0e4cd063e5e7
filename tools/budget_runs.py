#!/usr/bin/env python3
"""Error budget of the switch from runs of the core that signoff supplies, with each loss made ideal in its own run."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from hurpi import budget, core_budget, figures as bench_figures, rf, touchstone, wrdata  # noqa: E402

CHOKE = "1e-3"
SWEEP = "sp lin 31 2.3e9 2.6e9"
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\s", re.IGNORECASE)
# shunt gates of each arm, as magic names them in the flat core and as the units name them
GATES = {"tx": re.compile(r"^xs_t\w+_gate\d$"), "rx": re.compile(r"^xs_r\w+_gate$")}
UNIT_GATES = {"tx": ("hurpi_tx_shunt", ("gate1", "gate2")), "rx": ("hurpi_rx_shunt", ("gate",))}
RESISTOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+\s+sky130_fd_pr__res_high_po)", re.IGNORECASE)
# nets on the bias side of a resistor, in the flat core and inside the units
BIAS_NETS = {"gtx", "btx", "grx", "vdd", "vss", "0", "g", "b"}
UNITS = {"tx": {"t1a", "t1b", "t2"}, "rx": {"r1a", "r1b", "r2"}}
FLAT_GATE = re.compile(r"^xs_(\w+?)_gate\d?$")
FALLBACK = re.compile(r"transient op started|source stepping failed", re.IGNORECASE)
CAPACITOR = re.compile(r"^C\S*\s+\S+\s+\S+\s+\S+\s*\n", re.MULTILINE)
FET_MODELS = re.compile(r"^\.include\s+\"?(\S*/continuous/models_fet\.spice)\"?\s*$", re.MULTILINE)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.IGNORECASE | re.MULTILINE)
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
CORE = """xcore ant txm txp rxm rxp gtx btx grx vdd 0
+ t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well
+ r1a_body r1a_well r1b_body r1b_well r2_body r2_well hurpi_core
xwells t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well
+ r1a_body r1a_well r1b_body r1b_well r2_body r2_well 0 hurpi_wells"""


# the driver's operating point starts from its mode, as in the testbenches' seeds
NODESETS = {
    "tx": ".nodeset v(level_btx)={0.56*vdd} v(level_gtx)=0 v(level_grx)={vdd} v(xlevels.upper)={0.794*vdd}\n"
          "+ v(xlevels.center)={0.561*vdd} v(xlevels.lower)={0.272*vdd} v(xlevels.gate_top)={0.97*vdd}",
    "rx": ".nodeset v(level_btx)=0 v(level_gtx)={0.97*vdd} v(level_grx)=0 v(xlevels.gate_top)={0.97*vdd}\n"
          "+ v(xlevels.island_ground)={vdd}",
}


class RunError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set, run this through signoff")
    return value


def short_on_shunts(netlist, arm, remove=False):
    """The core with the on arm's shunt channels replaced by 1 mohm, so that its Ron is zero, or with those
    devices removed.

    Every unit of the arm must lose its devices, in the flat extraction or in the schematic's unit.
    """
    unit, unit_gates = UNIT_GATES[arm]
    lines, subcircuit, shorted, found = [], None, False, set()
    for line in netlist.split("\n"):
        words = line.split()
        if shorted and line.startswith("+"):
            lines.append("*" + line)
            continue
        shorted = False
        if words[:1] and words[0].lower() == ".subckt":
            subcircuit = words[1].lower() if len(words) > 1 else None
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, _ = match.groups()
            if GATES[arm].match(gate):
                found.add(FLAT_GATE.match(gate).group(1))
            elif subcircuit == unit and gate in unit_gates:
                found.add(unit)
            else:
                lines.append(line)
                continue
            shorted = True
            if not remove:
                lines.append(f"R{name}_short {drain} {source} 1e-3")
            line = "*" + line
        lines.append(line)
    if found != UNITS[arm] and found != {unit}:
        raise RunError(f"the {arm} shunt devices found belong to {sorted(found) or 'no unit'}, "
                       f"not to {', '.join(sorted(UNITS[arm]))} or {unit}")
    return "\n".join(lines)


def choke_resistors(netlist):
    """The core with a 1 mH choke in series with every res_high_po at its RF end, which opens the bias
    networks at 2.45 GHz (15 Mohm) and leaves the operating point as it is."""
    lines, chokes, count = [], [], 0
    for line in netlist.split("\n"):
        match = RESISTOR.match(line)
        if match:
            name, first, second, rest = match.groups()
            ends = [net for net in (first, second) if net.lower() not in BIAS_NETS]
            if len(ends) != 1:
                raise RunError(f"cannot tell the RF end of {name} between {first} and {second}")
            chokes.append(f"L{name}_choke {ends[0]} {name}_choke {CHOKE}")
            first, second = (f"{name}_choke", second) if ends[0] == first else (first, f"{name}_choke")
            line = f"{name} {first} {second} {rest}{line[match.end():]}"
            count += 1
        elif line.split()[:1] and line.split()[0].lower() == ".ends":
            lines.extend(chokes)
            chokes = []
        lines.append(line)
    if count == 0:
        raise RunError("no res_high_po found in the core netlist")
    if chokes:
        raise RunError("a res_high_po lies outside every subcircuit of the core netlist")
    return "\n".join(lines)


def drop_wiring(netlist):
    """The core without the extraction's capacitors. A schematic core has none, and is returned as it is."""
    text, count = CAPACITOR.subn("", netlist)
    if count == 0 and not is_schematic(netlist):
        raise RunError("no extracted capacitor found in the core netlist, and it is not the schematic")
    return text


def is_schematic(netlist):
    return bool(re.search(r"(?im)^\.subckt\s+hurpi_tx_shunt\s", netlist))


def without_body_resistors(header, folder):
    """A copy of the header whose nfet_01v8 cards have rbodymod = 0."""
    match = FET_MODELS.search(header)
    if not match:
        raise RunError("the header includes no continuous/models_fet.spice")
    cards = pathlib.Path(match.group(1)).read_text()
    blocks = re.split(r"(?m)^(?=\.model\s)", cards)
    count = 0
    for index, block in enumerate(blocks):
        if re.match(r"\.model\s+nshort_model\.\d+\s", block):
            blocks[index], found = re.subn(r"rbodymod\s*=\s*1\b", "rbodymod = 0", block)
            count += found
    if count == 0:
        raise RunError("no rbodymod in the nfet_01v8 cards")
    copy = folder / "models_fet_rbodymod0.spice"
    copy.write_text("".join(blocks))
    return header.replace(match.group(0), f".include {copy}")


def kit_root(header):
    match = re.search(r"(\S*)/sky130A/libs\.tech/", header)
    if not match:
        raise RunError("the header names no sky130A model file")
    return match.group(1).strip("\"'")


def check_levels(log, mode, vdd):
    """The driver's levels must be those of the mode, because a wrong operating point would bias the core wrongly."""
    match = re.search(r"^levels (\S+) (\S+) (\S+)$", log, re.MULTILINE)
    if not match:
        raise RunError("no driver levels in the log")
    gate_tx, bias_tx, gate_rx = (float(value) for value in match.groups())
    if mode == "tx":
        right = gate_tx < 0.1 and 0.8 < bias_tx < 1.2 and gate_rx > 0.95 * vdd
    else:
        right = gate_tx > 0.9 * vdd and bias_tx < 0.1 and gate_rx < 0.1
    if not right:
        raise RunError(f"driver levels gtx {gate_tx:.3f}, btx {bias_tx:.3f}, grx {gate_rx:.3f} V are not those of {mode} mode")


def run(folder, name, text, environment_vars):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment_vars,
                            capture_output=True, text=True, timeout=1200)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = ERROR.findall(log)
    if result.returncode != 0 or errors:
        raise RunError(f"{name}: ngspice exit {result.returncode}, {len(errors)} error lines, see {folder / name}.log")
    if FALLBACK.search(log):
        raise RunError(f"{name}: the operating point fell back to a transient, see {folder / name}.log")
    return log


def core_deck(name, header, netlist, mode):
    tx_en = "vdd" if mode == "tx" else "0"
    writes = " ".join(f"S_{row}_{column}" for row in range(1, 6) for column in range(1, 6))
    return f"""hurpi budget {name}: core alone in {mode} mode, gate levels from the driver's operating point
.include {header}
.include {netlist}
.include {ROOT}/cells/hurpi_wells.spice
.include {ROOT}/cells/hurpi_driver.spice

{CORE}

* ports in the order of the budget's nodes
v1 ant 0 dc 0 ac 1 portnum 1 z0 50
v2 txp 0 dc 0 ac 1 portnum 2 z0 50
v3 rxp 0 dc 0 ac 1 portnum 3 z0 50
v4 txm 0 dc 0 ac 1 portnum 4 z0 50
v5 rxm 0 dc 0 ac 1 portnum 5 z0 50

vdd vdd 0 {{vdd}}
vgtx gtx 0 0
vbtx btx 0 0
vgrx grx 0 0
xlevels vdd {tx_en} level_gtx level_btx level_grx vdd 0 hurpi_driver
{NODESETS[mode]}

.control
op
let gate_tx = v(level_gtx)
let bias_tx = v(level_btx)
let gate_rx = v(level_grx)
echo "levels $&gate_tx $&bias_tx $&gate_rx"
alter @vgtx[dc] = $&gate_tx
alter @vbtx[dc] = $&bias_tx
alter @vgrx[dc] = $&gate_rx
{SWEEP}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {writes}
.endc
.end
"""


def switch_deck(mode, header, netlist, kit, schematic):
    bench = (ROOT / "benches" / f"sp_{mode}.sp").read_text().split("\n", 1)[1]
    # the operating-point seed names the extraction's flat nodes, which a schematic core holds inside its
    # units. without the seed the schematic switch's operating point fell back to a transient one at tt
    if schematic:
        seed = (ROOT / "benches" / "transmit_nodeset.inc").read_text()
        seed = re.sub(r"xcore\.xs_(\w+?)_(d1|mid|s2)\b", r"xcore.xs_\1.\2", seed)
        bench = re.sub(r"(?m)^\.include \S*transmit_nodeset\.inc\n", lambda _: seed, bench)
    bench = bench.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", kit)
    if SWEEP not in bench:
        raise RunError(f"benches/sp_{mode}.sp no longer sweeps with '{SWEEP}'")
    return f"""hurpi budget switch_{mode}: the sp_{mode} testbench
.include {header}
.include {netlist}
.include {ROOT}/cells/hurpi_driver.spice
{bench}"""


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header_path = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist_path = pathlib.Path(environment("SIGNOFF_NETLIST"))
    header, netlist = header_path.read_text(), netlist_path.read_text()
    kit = kit_root(header)
    vdd = float(environment("SIGNOFF_VDD"))
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment_vars = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK_ROOT=kit)

    # one file a variant
    (folder / "header_body.spice").write_text(without_body_resistors(header, folder))
    choked, bare = choke_resistors(netlist), drop_wiring(netlist)
    schematic = is_schematic(netlist)
    variants = {
        "full": {"tx": netlist, "rx": netlist},
        "ron": {"tx": short_on_shunts(netlist, "rx"), "rx": short_on_shunts(netlist, "tx")},
        "bias": {"tx": choked, "rx": choked},
        "body": {"tx": netlist, "rx": netlist},
        "wiring": {"tx": bare, "rx": bare},
        "open": {"tx": short_on_shunts(netlist, "rx", remove=True), "rx": short_on_shunts(netlist, "tx", remove=True)},
    }

    runs, freq = {}, None
    for variant, modes in variants.items():
        runs[variant] = {}
        for mode, text in modes.items():
            name = f"core_{variant}_{mode}"
            path = folder / f"{name}.spice"
            path.write_text(text)
            header_file = folder / "header_body.spice" if variant == "body" else header_path
            log = run(folder, name, core_deck(name, header_file, path, mode), environment_vars)
            check_levels(log, mode, vdd)
            sweep, matrix = wrdata.read_sparameters(folder / f"{name}.txt", ports=5)
            if freq is not None and (len(sweep) != len(freq) or abs(sweep - freq).max() > 1.0):
                raise RunError(f"{name}: its sweep differs from the first run's")
            freq = sweep
            runs[variant][mode] = core_budget.s_to_y(matrix)

    sp = {}
    for mode in ("tx", "rx"):
        run(folder, f"switch_{mode}", switch_deck(mode, header_path, netlist_path, kit, schematic), environment_vars)
        source = folder / f"switch_{mode}.s3p"
        (folder / "hurpi.s3p").rename(source)
        for name, value in bench_figures.sp(source, mode).items():
            if name in ("il_db", "iso_db"):
                sp[f"{mode}_{name}" if name == "il_db" else name] = value

    inductors = budget.top_inductors(ROOT / "cells")
    lines = core_budget.split(runs, inductors, freq)
    nodal = core_budget.figures(runs["full"], inductors, freq)
    network = core_budget.pi_network(runs, inductors, freq)
    pi = core_budget.pi_figures(network)

    figures = {}
    for figure, split in lines.items():
        short = figure.replace("_db", "").replace("_il", "")
        for name, value in split.items():
            figures[f"{short}_{name}_db"] = value
    for figure in ("tx_il_db", "rx_il_db", "iso_db"):
        short = figure.replace("_db", "").replace("_il", "")
        figures[f"{short}_transistors_db"] = sp[figure]
    figures["sp_error_db"] = max(abs(nodal[figure] - sp[figure]) for figure in ("tx_il_db", "rx_il_db", "iso_db"))
    figures["pi_error_db"] = max(abs(pi[figure] - sp[figure]) for figure in ("tx_il_db", "rx_il_db", "iso_db"))
    for mode in ("tx", "rx"):
        for name, value in budget.loss_split(network, mode).items():
            if name not in ("mim_esr", "wiring"):
                figures[f"pi_{mode}_{name}_db"] = value
    for arm in ("tx", "rx"):
        for place in ("near", "far"):
            element = getattr(getattr(network, arm), place)
            figures[f"pi_{arm}_{place}_ron_ohm"] = element.ron
            figures[f"pi_{arm}_{place}_coff_ff"] = element.coff * 1e15
            figures[f"pi_{arm}_{place}_rp_kohm"] = element.rp / 1e3
    figures["core_extracted"] = 0 if schematic else 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, budget.BudgetError, wrdata.WrdataError, touchstone.TouchstoneError, rf.RfError,
            bench_figures.FigureError, OSError, subprocess.SubprocessError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
