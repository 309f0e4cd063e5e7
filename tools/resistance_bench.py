#!/usr/bin/env python3
"""DC resistance from each RF and VSS pin of the extracted core to the farthest current terminal on its net."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from hurpi import netres  # noqa: E402

CELL = "hurpi_core"
PINS = ["ant", "txm", "txp", "rxm", "rxp", "vss"]
BUDGET_OHMS = 0.1
# the shunts and the node and dc-block capacitors. the bias resistors carry no rf current, and the
# feed-forward capacitors' own reactance is kilohms, so neither is a current path of the budget
SMALLEST_CAPACITOR_UM2 = 100


def carries_rf(terminal):
    model = terminal.model.lower()
    if "fet_" in model:
        return True
    if "cap_mim" in model:
        return terminal.sizes.get("w", 0) * terminal.sizes.get("l", 0) >= SMALLEST_CAPACITOR_UM2
    return False


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not path:
        raise SystemExit("resistance: no netlist, run under signoff or give the extracted netlist")
    try:
        netlist = netres.read_netlist(pathlib.Path(path).read_text(), CELL)
        found = {pin: netres.largest(netlist, pin, keep=carries_rf) for pin in PINS}
        metal = netres.without_finger_lumps(netlist)
        found_metal = {pin: netres.largest(metal, pin, keep=carries_rf) for pin in PINS}
    except (OSError, netres.NetresError) as error:
        raise SystemExit(f"resistance: {path}: {error}")

    # printed against the metal budget, not judged. the first figure runs to the transistor terminal points,
    # the second leaves out each transistor terminal's own resistors, in which magic holds the finger's contacts
    for name, table in (("path", found), ("metal", found_metal)):
        for pin, (ohms, terminal) in table.items():
            print(f"{pin}_{name}_ohm = {ohms:.4g}")
            verdict = "within" if ohms <= BUDGET_OHMS else "over"
            print(f"{pin}_{name}_end: {terminal.describe()}, {verdict} the {BUDGET_OHMS:g} ohm budget")


if __name__ == "__main__":
    main()
