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


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not path:
        raise SystemExit("resistance: no netlist, run under signoff or give the extracted netlist")
    try:
        netlist = netres.read_netlist(pathlib.Path(path).read_text(), CELL)
        found = {pin: netres.largest(netlist, pin) for pin in PINS}
    except (OSError, netres.NetresError) as error:
        raise SystemExit(f"resistance: {path}: {error}")

    # printed against the metal budget, not judged
    for pin, (ohms, terminal) in found.items():
        print(f"{pin}_path_ohm = {ohms:.4g}")
        verdict = "within" if ohms <= BUDGET_OHMS else "over"
        print(f"{pin}_path_end: {terminal.describe()}, {verdict} the {BUDGET_OHMS:g} ohm budget")


if __name__ == "__main__":
    main()
