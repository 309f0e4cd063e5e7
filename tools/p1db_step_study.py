#!/usr/bin/env python3
"""Step study of the p1db testbench: transmit stress at 0, 14 and 17 dBm at several maximum time steps."""

import argparse
import datetime
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

sys.path.insert(0, str(ROOT / "benches"))

from hurpi import compression, wrdata  # noqa: E402
from p1db_steps import DEVICES, UNITS, amplitude, device_voltages  # noqa: E402

FREQUENCY = 2.45e9
# power (dBm), start and end of its step (ns)
STEPS = [(0, 0, 150), (14, 150, 550), (17, 550, 950)]
LEVELS = [("island_d1", "xdut.xcore.xs_t1a_d1"), ("island_mid", "xdut.xcore.xs_t1a_mid"),
          ("island_s2", "xdut.xcore.xs_t1a_s2"), ("body1", "xdut.t1a_body1"), ("body2", "xdut.t1a_body2"),
          ("gate1", "xdut.xcore.xs_t1a_gate1"), ("well", "xdut.t1a_well")]
# the deck's own includes, copied once so that every run of the study reads the same files
FROZEN = [ROOT / "cells" / f"{name}.spice" for name in
          ("hurpi_switch", "hurpi_inductor", "hurpi_wells", "hurpi_wires")] + [ROOT / "benches" / "lna.inc"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


def deck(step_ps, frozen, method="trap"):
    points = ["0 0"]
    for power, start, stop in STEPS:
        points += [f"{start + 5}n {amplitude(power):.6g}", f"{stop}n {amplitude(power):.6g}"]
    nodes = ["ant_out", "pa"]
    for unit in UNITS:
        nodes += [f"xdut.xcore.x{unit}_{node}" for node in ("d1", "mid", "s2", "gate1", "gate2")]
        nodes += [f"xdut.{unit[2:]}_{node}" for node in ("body1", "body2", "well")]
    lines = [f"hurpi p1db step study: transmit stress at a {step_ps} ps maximum step, {method} method",
             *[f".include $ROOT/{frozen}/{path.name}" for path in FROZEN],
             ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             "",
             ".param tone = 2.45e9",
             "",
             "vdd vdd 0 {vdd}",
             "vlogic vlogic 0 {vdd}",
             "ven en_in 0 {vdd}",
             "vtx_en tx_en_in 0 {vdd}",
             "xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2",
             "xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2",
             "xdut ant tx rx tx_en en vdd 0 hurpi",
             "",
             "vpa_env pa_env 0 pwl(" + " ".join(points) + ")",
             "bpa pa 0 v = v(pa_env)*sin(2*pi*tone*time)",
             "rpa pa pa_out 50",
             "cpa pa_out tx 20p",
             "rant ant_out 0 50",
             "cant ant ant_out 20p",
             "xlna rx vdd 0 lna",
             f".options method={method}",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "save " + " ".join(f"v({node})" for node in nodes),
             f"tran {min(step_ps, 10)}p {STEPS[-1][2]}n 0 {step_ps}p",
             "wrdata p1db_study.txt v(ant_out) v(pa)"]
    for unit in UNITS:
        lines += device_voltages(unit)
    for power, start, stop in STEPS[1:]:
        window = f"from={stop - 100}n to={stop}n"
        for unit in UNITS:
            lines.append(f"meas tran {unit}_stack_pp_{power} pp {unit}_stack {window}")
            for device, *_ in DEVICES:
                name = f"{unit}_{device}"
                lines += [f"meas tran {name}_vgc_{power}dbm max {name}_vgc {window}",
                          f"meas tran {name}_vj_{power}dbm max {name}_vj {window}",
                          f"meas tran {name}_vds_pp_{power} pp {name}_vds {window}",
                          f"let {name}_share_{power} = 100*{name}_vds_pp_{power}/{unit}_stack_pp_{power}",
                          f'echo "{name}_share_{power}dbm_pct = $&{name}_share_{power}"']
    for power, start, stop in STEPS:
        for name, node in LEVELS:
            lines += [f"meas tran {name}_early_{power} avg v({node}) from={stop - 100}n to={stop - 50}n",
                      f"meas tran {name}_late_{power} avg v({node}) from={stop - 50}n to={stop}n",
                      f"let {name}_slope_{power} = ({name}_late_{power} - {name}_early_{power})*20",
                      f'echo "{name}_{power}dbm_v = $&{name}_late_{power}"',
                      f'echo "{name}_{power}dbm_v_per_us = $&{name}_slope_{power}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gains(path):
    time, vectors, _ = wrdata.read_wrdata(path)
    output, source = vectors
    figures = {}
    for power, start, stop in STEPS:
        first, last = (stop - 100) * 1e-9, stop * 1e-9
        incident = compression.fundamental_amplitude(time, source, FREQUENCY, first, last) / 2.0
        out = compression.fundamental_amplitude(time, output, FREQUENCY, first, last)
        figures[power] = float(compression.dbm(out) - compression.dbm(incident))
    return {f"compression_{power}dbm_db": figures[0] - gain for power, gain in figures.items() if power}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", default="2,5,10,20", help="maximum steps, ps, comma-separated")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--method", choices=("trap", "gear"), default="trap")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "dev" / "bench")
    args = parser.parse_args(argv)
    steps = [int(item) for item in args.steps.split(",")]

    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = ["include = \"signoff/hurpi.toml\"", ""]
    study = f"p1db_study_{args.method}"
    frozen = folder / f"{study}_cells"
    frozen.mkdir(exist_ok=True)
    for path in FROZEN:
        shutil.copy(path, frozen / path.name)
    for step in steps:
        (folder / f"{study}_{step}ps.sp").write_text(deck(step, frozen.relative_to(ROOT), args.method))
        config += ["[[bench]]", f'name = "{study}_{step}ps"',
                   f'deck = "{(folder / f"{study}_{step}ps.sp").relative_to(ROOT)}"', "minutes = 60", ""]
    (folder / f"{study}.toml").write_text("\n".join(config))
    out = folder / study
    command = ["signoff", "sim", str((folder / f"{study}.toml").relative_to(ROOT)),
               *[f"{study}_{step}ps" for step in steps], "--corner", args.corner, "-j", str(args.jobs),
               "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    code = subprocess.run(command, cwd=ROOT).returncode

    results = {}
    for step in steps:
        run = out / "spec" / f"{study}_{step}ps" / args.corner
        figures = {}
        log = run / "run.log"
        if log.is_file():
            for line in log.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
        try:
            figures.update(gains(run / "p1db_study.txt"))
        except (wrdata.WrdataError, compression.CompressionError, ValueError) as error:
            print(f"{step} ps: {error}", file=sys.stderr)
        results[step] = figures
    names = sorted({name for figures in results.values() for name in figures})
    print(f"started {started:%Y-%m-%d %H:%M} UTC, corner {args.corner}, {args.method} method")
    print("figure " + " ".join(f"{step}ps" for step in steps))
    for name in names:
        print(name + " " + " ".join(f"{results[step].get(name, float('nan')):.4g}" for step in steps))
    return code


if __name__ == "__main__":
    sys.exit(main())
