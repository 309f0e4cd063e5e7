#!/usr/bin/env python3
"""Per-width nfet_01v8 tables and shunt unit figures at every corner, written to doc/shunt_tables.rst."""

import argparse
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from hurpi import provenance
from hurpi.rst import table

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "hurpi.limits.toml"
BENCH = "shunt_tables"
CONFIG = ROOT / "build" / "shunts" / "tables.toml"
RESULTS = "tables.json"
FINGERS = [2.0, 4.0, 6.4]
FINGER_COUNT = 10
POWERS = [12, 14, 17]
FREQUENCY = 2.45e9
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
HEADER = "sweep_header.spice"

CONFIG_TEXT = f"""# written by tools/sweep_shunts.py
include = "signoff/hurpi.toml"

[[bench]]
name = "{BENCH}"
cell = ["hurpi_core", "hurpi_driver"]
command = "python3 tools/sweep_shunts.py corner"
minutes = 30
"""

DRIVER_DECK = """hurpi_driver v_off in transmit

.include {header}

vsupply vdd 0 {{vdd}}
xdriver vdd vdd gtx btx grx vdd 0 hurpi_driver
cgtx gtx 0 5.5p
cbtx btx 0 150p
cgrx grx 0 2.7p

.control
set num_threads=1
save btx
tran 1n 1u
meas tran early avg v(btx) from=0.5u to=0.75u
meas tran late avg v(btx) from=0.75u to=1u
let slope = (late - early)*4
echo "voff_v = $&late"
echo "voff_v_per_us = $&slope"
.endc
.end
"""

DEVICE_DECK = """nfet_01v8 per-width sweep

.include {header}
.param voff={voff}

vsupply vdd 0 {{vdd}}
vbias b 0 {{voff}}
{devices}

.control
set num_threads=1
op
{on_lines}
ac lin 1 {frequency} {frequency}
{off_lines}
.endc
.end
"""

DEVICE = """
* finger {finger} um
von{index} don{index} 0 0.01
xon{index} don{index} vdd 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 nf={nf} {junctions}
voff{index} doff{index} b ac 1
xoff{index} doff{index} goff{index} b boff{index} sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 nf={nf} {junctions}
rgate{index} goff{index} 0 10meg
rbody{index} boff{index} 0 10meg
"""

UNIT_DECK = """shunt units on and off at 2.45 ghz

.include {header}
.param voff={voff}

vsupply vdd 0 {{vdd}}
vgate_on gon 0 {{vdd}}
vgate_off goff 0 0
vbias_off boff 0 {{voff}}

vtx_off txoff 0 dc 0 ac 1
xtx_off txoff goff boff vdd 0 txoff_body1 txoff_body2 txoff_well hurpi_tx_shunt
xtx_off_wells txoff_body1 txoff_body2 txoff_well 0 hurpi_tx_wells
vtx_on txon 0 dc 0 ac 1
xtx_on txon gon 0 vdd 0 txon_body1 txon_body2 txon_well hurpi_tx_shunt
xtx_on_wells txon_body1 txon_body2 txon_well 0 hurpi_tx_wells
vrx_off rxoff 0 dc 0 ac 1
xrx_off rxoff goff vdd 0 rxoff_body rxoff_well hurpi_rx_shunt
xrx_off_wells rxoff_body rxoff_well 0 hurpi_rx_wells
vrx_on rxon 0 dc 0 ac 1
xrx_on rxon gon vdd 0 rxon_body rxon_well hurpi_rx_shunt
xrx_on_wells rxon_body rxon_well 0 hurpi_rx_wells

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let omega = 2*pi*{frequency}
{unit_lines}
.endc
.end
"""


def junctions(width, nf):
    finger = width / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return (f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g}")


def device_deck(voff):
    devices, on_lines, off_lines = [], [], []
    for index, finger in enumerate(FINGERS):
        width = finger * FINGER_COUNT
        devices.append(DEVICE.format(index=index, finger=finger, width=width, nf=FINGER_COUNT,
                                     junctions=junctions(width, FINGER_COUNT)))
        on_lines.append(f'let ron = 0.01/(-i(von{index}))*{width:g}\necho "ron_w_{index} = $&ron"')
        off_lines.append(f"let coff = 1e15*imag(-i(voff{index}))/(2*pi*{FREQUENCY:g})/{width:g}\n"
                         f'echo "coff_w_{index} = $&coff"')
    return DEVICE_DECK.format(header=HEADER, voff=f"{voff:.4f}", frequency=f"{FREQUENCY:g}",
                              devices="".join(devices), on_lines="\n".join(on_lines), off_lines="\n".join(off_lines))


def unit_deck(voff):
    lines = []
    for unit in ("tx", "rx"):
        lines += [f"let y = -i(v{unit}_off)", f"let z = -1/i(v{unit}_on)",
                  "let rp = 1/real(y)", "let cp = 1e15*imag(y)/omega", "let rs = real(z)", "let xs = imag(z)"]
        lines += [f'echo "{unit}_{name} = $&{vector}"'
                  for name, vector in (("rp_ohm", "rp"), ("cp_ff", "cp"), ("rs_ohm", "rs"), ("xs_ohm", "xs"))]
    return UNIT_DECK.format(header=HEADER, voff=f"{voff:.4f}", frequency=f"{FREQUENCY:g}",
                            unit_lines="\n".join(lines))


def block_deck(name, voff, swing=None):
    text = (ROOT / "benches" / "blocks" / name).read_text()
    if ".include header.spice" not in text:
        raise SystemExit(f"sweep_shunts: benches/blocks/{name} does not include header.spice")
    text = text.replace(".include header.spice", f".include {HEADER}")
    text, count = re.subn(r"^\.param voff=[0-9.]+", f".param voff={voff:.4f}", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"sweep_shunts: benches/blocks/{name} sets voff {count} times, not once")
    if swing is not None:
        text = text.replace("swing=1.0", f"swing={swing}")
    return text


def run_deck(folder, name, text, names):
    deck = folder / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"sweep_shunts: ngspice failed on {deck}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [item for item in names if item not in figures]
    if missing:
        raise SystemExit(f"sweep_shunts: {deck} printed no {', '.join(missing)}")
    return figures


def corner_run():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    # the units are schematic blocks inside the drawn core, and the well junctions are no signoff cell,
    # so the sweep includes both itself
    units = "".join(f".include {ROOT / 'cells' / name}\n"
                    for name in ("hurpi_tx_shunt.spice", "hurpi_rx_shunt.spice", "hurpi_wells.spice"))
    (folder / HEADER).write_text(f".include {header}\n.include {netlist}\n{units}")

    results = {"driver": run_deck(folder, "driver.sp", DRIVER_DECK.format(header=HEADER),
                                  ["voff_v", "voff_v_per_us"])}
    voff = results["driver"]["voff_v"]
    stress = [f"{name}_{power}" for power in POWERS for name in
              ("rf_peak_v", "upper_share_pct", "lower_share_pct", "gate_oxide_max_v", "gate_source_max_v",
               "junction_forward_max_v", "junction_reverse_max_v")]
    results["device"] = run_deck(folder, "device.sp", device_deck(voff),
                                 [f"{kind}_w_{index}" for kind in ("ron", "coff") for index in range(len(FINGERS))])
    results["unit"] = run_deck(folder, "unit.sp", unit_deck(voff),
                               [f"{unit}_{name}" for unit in ("tx", "rx")
                                for name in ("rp_ohm", "cp_ff", "rs_ohm", "xs_ohm")])
    results["tran"] = run_deck(folder, "shunt_tx_tran.sp", block_deck("shunt_tx_tran.sp", voff), stress)
    results["tran_high"] = run_deck(folder, "shunt_tx_tran_high.sp",
                                    block_deck("shunt_tx_tran.sp", voff, swing=1.2), stress)
    results["discharge"] = run_deck(folder, "shunt_tx_discharge.sp", block_deck("shunt_tx_discharge.sp", voff),
                                    ["discharge_ns", "rf_min_v"])
    (folder / RESULTS).write_text(json.dumps(results, indent=1) + "\n")

    # signoff reads these, so each name carries its deck
    for kind, figures in results.items():
        for name, value in figures.items():
            print(f"{kind}_{name} = {value:.6g}")


def corner_names():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def sweep(config, corners, jobs):
    out = config.parent / "signoff"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise SystemExit("sweep_shunts: signoff sim failed")
    results = {}
    for corner in corners:
        path = out / "spec" / BENCH / corner / RESULTS
        if not path.is_file():
            raise SystemExit(f"sweep_shunts: {path} is missing after the run")
        results[corner] = json.loads(path.read_text())
    return results


def page(results, version, day, tree):
    corners = list(results)
    voff_rows = [[corner, f"{results[corner]['driver']['voff_v']:.3f}",
                  f"{results[corner]['driver']['voff_v_per_us'] * 1e3:.2f}"] for corner in corners]
    device_rows = []
    for corner in corners:
        figures = results[corner]["device"]
        for index, finger in enumerate(FINGERS):
            device_rows.append([corner, f"{finger:g}", f"{figures[f'ron_w_{index}']:.0f}",
                                f"{figures[f'coff_w_{index}']:.3f}"])
    unit_rows = []
    for corner in corners:
        figures = results[corner]["unit"]
        for unit, name in (("tx", "hurpi_tx_shunt"), ("rx", "hurpi_rx_shunt")):
            unit_rows.append([corner, name, f"{figures[f'{unit}_rs_ohm']:.2f}", f"{figures[f'{unit}_xs_ohm']:.2f}",
                              f"{figures[f'{unit}_rp_ohm'] / 1e3:.2f}", f"{figures[f'{unit}_cp_ff']:.0f}"])
    stress_rows = []
    for corner in corners:
        for kind, swing in (("tran", 1.0), ("tran_high", 1.2)):
            figures = results[corner][kind]
            for power in POWERS:
                if swing > 1.0 and power != 17:
                    continue
                stress_rows.append([corner, power, f"{swing:.1f}", f"{figures[f'rf_peak_v_{power}']:.2f}",
                                    f"{figures[f'upper_share_pct_{power}']:.1f}",
                                    f"{figures[f'lower_share_pct_{power}']:.1f}",
                                    f"{figures[f'gate_oxide_max_v_{power}']:.2f}",
                                    f"{figures[f'gate_source_max_v_{power}']:.2f}",
                                    f"{figures[f'junction_forward_max_v_{power}']:.2f}",
                                    f"{figures[f'junction_reverse_max_v_{power}']:.2f}"])
    discharge_rows = [[corner, f"{results[corner]['discharge']['discharge_ns']:.1f}",
                       f"{results[corner]['discharge']['rf_min_v']:.2f}"] for corner in corners]
    text = f""".. generated by tools/sweep_shunts.py, do not edit

Shunt tables
============

These tables size the shunt devices of Hurpi. Every figure comes from an ngspice run of the kit models at the
corner named in its row, with the supply of that corner and the V_OFF that the driver gives there. The corners
are those of the signoff configuration, and each one is a run of the command bench {BENCH} under
``signoff sim``.

V_OFF
-----

hurpi_driver is held in transmit from its operating point (EN and TX_EN at VDD) for 1 us. V_OFF is the mean
level of BTX over the last 0.25 us, and the slope compares it with the 0.25 us before. Every other table of the
corner is run at this V_OFF.

{table(["Corner", "V_OFF (V)", "Slope (mV/us)"], voff_rows)}

Device per width
----------------

A sky130_fd_pr__nfet_01v8 of {FINGER_COUNT} fingers at L = 0.15 um is measured at each finger width. The on
resistance is taken at Vgs = VDD and 10 mV drain to source, with source and body at 0 V. The off capacitance is
taken at {FREQUENCY / 1e9:g} GHz with drain and source at V_OFF, the gate and body returned to 0 V through
10 Mohm, so both float at RF as they do behind the gate and body resistors.

{table(["Corner", "Finger (um)", "Ron x W (ohm um)", "Coff / W (fF/um)"], device_rows)}

Shunt units
-----------

Each unit is driven alone at its RF pin at {FREQUENCY / 1e9:g} GHz, with its well junctions from hurpi_wells. On, G
is at VDD and B at 0 V, and the figures are the series resistance and reactance of the unit, DC blocks included.
Off, G is at 0 V and B at V_OFF, and the figures are the parallel resistance and capacitance. The near shunt of
each arm is two units in parallel.

{table(["Corner", "Unit", "Rs on (ohm)", "Xs on (ohm)", "Rp off (kohm)", "Cp off (fF)"], unit_rows)}

Stack stress
------------

hurpi_tx_shunt is held off (G at 0 V, B at V_OFF) at an RF node between a 50 ohm source and a 50 ohm load, so
the node swings about the incident wave. The swing factor scales the drive, and 1.2 stands for the peaking of the
inner node at low MIM capacitance. Figures are peaks over the last 10 ns of a 60 ns run (Gear, 5 ps maximum
step). The share is each device's peak-to-peak swing against the stack's. Gate oxide is the largest
gate-to-channel voltage, gate-source the most positive gate voltage over the lower channel end, and a positive
junction figure is forward bias. The step study of the P1dB testbench bears on how far the 17 dBm junction
figures can be trusted.

{table(["Corner", "Power (dBm)", "Swing", "RF peak (V)", "Upper (%)", "Lower (%)", "Gate oxide (V)",
        "Gate-source (V)", "Junction fwd (V)", "Junction rev (V)"], stress_rows)}

Island discharge
----------------

G steps to VDD and B from V_OFF to 0 V in 1 ns, with the RF pin returned to ground through 50 ohm. The time is
from the step until every island node is below 0.1 V.

{table(["Corner", "Discharge (ns)", "RF pin minimum (V)"], discharge_rows)}

Made by ``make tables`` (tools/sweep_shunts.py) on {day} with {version} and sky130A, on {tree}.
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", choices=("sweep", "corner"), default="sweep",
                        help="corner is the command that signoff runs at one corner")
    parser.add_argument("--corner", action="append", help="run only these corners, for a quick look")
    parser.add_argument("--jobs", type=int, default=2, help="corners simulated at once")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "shunt_tables.rst")
    args = parser.parse_args(argv)
    if args.mode == "corner":
        corner_run()
        return

    start = time.monotonic()
    corners = corner_names()
    for corner in args.corner or []:
        if corner not in corners:
            raise SystemExit(f"sweep_shunts: no corner {corner} in {LIMITS.relative_to(ROOT)}")
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(CONFIG_TEXT)
    tree = provenance.tree(ROOT, args.output)
    results = sweep(CONFIG, args.corner or corners, args.jobs)
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\d+)", version)
    version = f"ngspice {match.group(1)}" if match else "ngspice"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(page(results, version, datetime.date.today().isoformat(), tree))
    print(f"wrote {args.output} in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
