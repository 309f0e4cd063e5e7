#!/usr/bin/env python3
"""The metal line of the core's resistance extraction, and the whole switch's sp testbenches on it."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tools"))

from budget_runs import SPICEINIT, RunError, environment, kit_root, run  # noqa: E402
from hurpi import figures as bench_figures, netres, rf, touchstone  # noqa: E402

SHORT = "1e-4"
RESISTOR = re.compile(r"^(R\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$")
CELL = "hurpi_core"


def shorted(netlist, finger_lumps_only):
    """The netlist with its parasitic resistors shorted: every one, or only those that end on a transistor's
    terminal point. Magic's reduced network holds there each finger's contacts and diffusion, with whatever
    of its strap the reduction folded in."""
    points = netres.finger_points(netres.read_netlist(netlist, CELL))
    lines, count = [], 0
    for line in netlist.splitlines():
        match = RESISTOR.match(line)
        if match and netres.number(match.group(4)) <= netres.OPEN_OHMS:
            if not finger_lumps_only or points & {match.group(2).lower(), match.group(3).lower()}:
                line = f"{match.group(1)} {match.group(2)} {match.group(3)} {SHORT}{match.group(5)}"
                count += 1
        lines.append(line)
    if not count:
        raise RunError("no parasitic resistor to short: the netlist holds no resistance extraction")
    return "\n".join(lines) + "\n", count


def deck(bench, header, netlist, kit, cells=()):
    """A testbench of benches/ on the given netlist, its title kept."""
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", kit)
    includes = [f".include {header}", f".include {netlist}"] + [f".include {ROOT / 'cells' / cell}" for cell in cells]
    return "\n".join([title] + includes + [body])


def sp_figures(folder, name, text, mode, environment_vars):
    run(folder, name, text, environment_vars)
    source = folder / f"{name}.s3p"
    (folder / "hurpi.s3p").rename(source)
    return bench_figures.sp(source, mode)


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist_path = pathlib.Path(environment("SIGNOFF_NETLIST"))
    netlist = netlist_path.read_text()
    kit = kit_root(header.read_text())
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment_vars = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK_ROOT=kit)

    # the core alone as extracted, with the finger lumps shorted, and with all its wiring resistance shorted
    variants = {"full": (netlist, 0)}
    variants["finger"] = shorted(netlist, True)
    variants["metal"] = shorted(netlist, False)
    core = {}
    for variant, (text, count) in variants.items():
        path = folder / f"core_{variant}.spice"
        path.write_text(text)
        for mode in ("tx", "rx"):
            core[variant, mode] = sp_figures(folder, f"core_{variant}_{mode}", deck(f"core_{mode}", header, path, kit),
                                             mode, environment_vars)
        if count:
            print(f"{variant}_shorted_resistors = {count}")

    figures = {}
    for short, mode, name in (("tx", "tx", "il_db"), ("rx", "rx", "il_db"), ("iso", "tx", "iso_db")):
        total = core["full", mode][name]
        figures[f"{short}_total_db"] = total
        figures[f"{short}_metal_db"] = total - core["metal", mode][name]
        figures[f"{short}_finger_db"] = total - core["finger", mode][name]

    # the whole switch, driver from its schematic, on this extraction
    for mode in ("tx", "rx"):
        found = sp_figures(folder, f"switch_{mode}", deck(f"sp_{mode}", header, netlist_path, kit, ["hurpi_driver.spice"]),
                           mode, environment_vars)
        for name in ("il_db", "iso_db", "rl_db"):
            if name in found:
                figures[f"switch_{mode}_{name}"] = found[name]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, netres.NetresError, bench_figures.FigureError, rf.RfError, touchstone.TouchstoneError,
            OSError, subprocess.SubprocessError) as error:
        print(f"metal: {error}", file=sys.stderr)
        sys.exit(1)
