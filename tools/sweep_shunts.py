#!/usr/bin/env python3
"""Per-width nfet_01v8 tables and shunt unit figures, written to doc/shunt_tables.rst."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ff_hot"]
FINGERS = [2.0, 4.0, 6.4]
FINGER_COUNT = 10
POWERS = [12, 14, 17]
FREQUENCY = 2.45e9
V_OFF = 1.0
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")

DEVICE_DECK = """nfet_01v8 per-width sweep

.include header.spice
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

.include header.spice
.param voff={voff}

vsupply vdd 0 {{vdd}}
vgate_on gon 0 {{vdd}}
vgate_off goff 0 0
vbias_off boff 0 {{voff}}

vtx_off txoff 0 dc 0 ac 1
xtx_off txoff goff boff vdd 0 hurpi_tx_shunt
vtx_on txon 0 dc 0 ac 1
xtx_on txon gon 0 vdd 0 hurpi_tx_shunt
vrx_off rxoff 0 dc 0 ac 1
xrx_off rxoff goff vdd 0 hurpi_rx_shunt
vrx_on rxon 0 dc 0 ac 1
xrx_on rxon gon vdd 0 hurpi_rx_shunt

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


def device_deck():
    devices, on_lines, off_lines = [], [], []
    for index, finger in enumerate(FINGERS):
        width = finger * FINGER_COUNT
        devices.append(DEVICE.format(index=index, finger=finger, width=width, nf=FINGER_COUNT,
                                     junctions=junctions(width, FINGER_COUNT)))
        on_lines.append(f'let ron = 0.01/(-i(von{index}))*{width:g}\necho "ron_w_{index} = $&ron"')
        off_lines.append(f"let coff = 1e15*imag(-i(voff{index}))/(2*pi*{FREQUENCY:g})/{width:g}\n"
                         f'echo "coff_w_{index} = $&coff"')
    return DEVICE_DECK.format(voff=V_OFF, frequency=f"{FREQUENCY:g}", devices="".join(devices),
                              on_lines="\n".join(on_lines), off_lines="\n".join(off_lines))


def unit_deck():
    lines = []
    for unit in ("tx", "rx"):
        lines += [f"let y = -i(v{unit}_off)", f"let z = -1/i(v{unit}_on)",
                  "let rp = 1/real(y)", "let cp = 1e15*imag(y)/omega", "let rs = real(z)", "let xs = imag(z)"]
        lines += [f'echo "{unit}_{name} = $&{vector}"'
                  for name, vector in (("rp_ohm", "rp"), ("cp_ff", "cp"), ("rs_ohm", "rs"), ("xs_ohm", "xs"))]
    return UNIT_DECK.format(voff=V_OFF, frequency=f"{FREQUENCY:g}", unit_lines="\n".join(lines))


def corner_header(corner):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    models = subprocess.run([sys.executable, "-m", "hurpi.corners", corner], env=environment,
                            check=True, capture_output=True, text=True).stdout
    cells = "".join(f".include {ROOT / 'cells' / name}.spice\n" for name in ("hurpi_tx_shunt", "hurpi_rx_shunt"))
    return models + cells


def run_deck(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench_text(name, swing=None):
    text = (ROOT / "benches" / "blocks" / name).read_text()
    if ".include header.spice" not in text:
        # signoff decks get their models and cells from signoff, the sweep's header has both
        title, rest = text.split("\n", 1)
        rest = "".join(line for line in rest.splitlines(keepends=True) if "$ROOT/cells/" not in line)
        text = f"{title}\n.include header.spice\n{rest}"
    if swing is not None:
        text = text.replace("swing=1.0", f"swing={swing}")
    return text


def jobs(folder):
    yield "device", "device.sp", device_deck()
    yield "unit", "unit.sp", unit_deck()
    yield "off", "shunt_off.sp", bench_text("shunt_off.sp")
    yield "tran", "shunt_tx_tran.sp", bench_text("shunt_tx_tran.sp")
    yield "tran_high", "shunt_tx_tran_high.sp", bench_text("shunt_tx_tran.sp", swing=1.2)
    yield "discharge", "shunt_tx_discharge.sp", bench_text("shunt_tx_discharge.sp")


def sweep(run_folder):
    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for corner in CORNERS:
            folder = run_folder / corner
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            (folder / "header.spice").write_text(corner_header(corner))
            for kind, name, text in jobs(folder):
                tasks[corner, kind] = pool.submit(run_deck, folder, name, text)
        return {key: task.result() for key, task in tasks.items()}


def table(header, rows):
    cells = [header] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def page(results, version):
    device_rows = []
    for corner in CORNERS:
        figures = results[corner, "device"]
        for index, finger in enumerate(FINGERS):
            device_rows.append([corner, f"{finger:g}", f"{figures[f'ron_w_{index}']:.0f}",
                                f"{figures[f'coff_w_{index}']:.3f}"])
    unit_rows = []
    for corner in CORNERS:
        figures = results[corner, "unit"]
        for unit, name in (("tx", "hurpi_tx_shunt"), ("rx", "hurpi_rx_shunt")):
            unit_rows.append([corner, name, f"{figures[f'{unit}_rs_ohm']:.2f}", f"{figures[f'{unit}_xs_ohm']:.2f}",
                              f"{figures[f'{unit}_rp_ohm'] / 1e3:.2f}", f"{figures[f'{unit}_cp_ff']:.0f}"])
    stress_rows = []
    for corner in CORNERS:
        for kind, swing in (("tran", 1.0), ("tran_high", 1.2)):
            figures = results[corner, kind]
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
    discharge_rows = [[corner, f"{results[corner, 'discharge']['discharge_ns']:.1f}",
                       f"{results[corner, 'discharge']['rf_min_v']:.2f}"] for corner in CORNERS]
    text = f""".. generated by tools/sweep_shunts.py, do not edit

Shunt tables
============

These tables size the shunt devices of Hurpi. Every figure comes from an ngspice run of the kit models at the
corner named in its row, with the supply of that corner.

Device per width
----------------

A sky130_fd_pr__nfet_01v8 of {FINGER_COUNT} fingers at L = 0.15 um is measured at each finger width. The on
resistance is taken at Vgs = VDD and 10 mV drain to source, with source and body at 0 V. The off capacitance is
taken at {FREQUENCY / 1e9:g} GHz with drain and source at V_OFF = {V_OFF:g} V, the gate and body returned to 0 V
through 10 Mohm, so both float at RF as they do behind the gate and body resistors.

{table(["Corner", "Finger (um)", "Ron x W (ohm um)", "Coff / W (fF/um)"], device_rows)}

Shunt units
-----------

Each unit is driven alone at its RF pin at {FREQUENCY / 1e9:g} GHz. On, G is at VDD and B at 0 V, and the
figures are the series resistance and reactance of the unit, DC blocks included. Off, G is at 0 V and B at
V_OFF, and the figures are the parallel resistance and capacitance. The near shunt of each arm is two units in
parallel.

{table(["Corner", "Unit", "Rs on (ohm)", "Xs on (ohm)", "Rp off (kohm)", "Cp off (fF)"], unit_rows)}

Stack stress
------------

hurpi_tx_shunt is held off (G at 0 V, B at V_OFF) at an RF node between a 50 ohm source and a 50 ohm load, so
the node swings about the incident wave. The swing factor scales the drive, and 1.2 stands for the peaking of the
inner node at low MIM capacitance. Figures are peaks over the last 10 ns of a 60 ns run (Gear, 5 ps maximum step). The share is each
device's peak-to-peak swing against the stack's. Gate oxide is the largest gate-to-channel voltage, gate-source
the most positive gate voltage over the lower channel end, and a positive junction figure is forward bias.

{table(["Corner", "Power (dBm)", "Swing", "RF peak (V)", "Upper (%)", "Lower (%)", "Gate oxide (V)",
        "Gate-source (V)", "Junction fwd (V)", "Junction rev (V)"], stress_rows)}

Island discharge
----------------

G steps to VDD and B to 0 V in 1 ns, with the RF pin returned to ground through 50 ohm. The time is from the
step until every island node is below 0.1 V.

{table(["Corner", "Discharge (ns)", "RF pin minimum (V)"], discharge_rows)}

Made by ``make tables`` (tools/sweep_shunts.py) on {version}, sky130A.
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "shunts" / "sweep")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "shunt_tables.rst")
    args = parser.parse_args(argv)

    start = time.monotonic()
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\d+)", version)
    version = f"ngspice {match.group(1)}" if match else "ngspice"
    results = sweep(args.run.resolve())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(page(results, version))
    print(f"wrote {args.output} in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
