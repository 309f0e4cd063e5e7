#!/usr/bin/env python3
"""The datasheet's electrical tables from the spec/ folders that `signoff run` leaves, written to doc/datasheet_tables.rst."""

import argparse
import pathlib
import sys
import textwrap
import tomllib

from hurpi import datasheet, provenance
from hurpi.rst import table

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIGS = ["signoff/hurpi.toml", "signoff/hurpi_core.toml", "signoff/hurpi_driver.toml", "signoff/hurpi_macro.toml"]
# the core's extraction that each configuration simulates, the driver's alone for the driver's configuration
EXTRACTIONS = {"signoff/hurpi.toml": "capacitance only", "signoff/hurpi_core.toml": "resistance and capacitance",
               "signoff/hurpi_driver.toml": "capacitance only", "signoff/hurpi_macro.toml": "resistance and capacitance"}
# sections of the configurations that hold only their own rows
OWN_SECTIONS = {"signoff/hurpi_core.toml": "core", "signoff/hurpi_driver.toml": "driver",
                "signoff/hurpi_macro.toml": "macro"}
LOCKED = "signoff/hurpi.limits.toml"
TIMING = ["mode_settling", "break_before_make_gap", "island_ready"]
SUPPLY = ["supply_current"]
HEADER = ["Row", "Limit", "Unit", "Typical (tt)", "Worst", "At", "Netlist", "Status"]


def read_config(path, seen=None):
    """Every [[spec]] row of a configuration and the files it includes, with the file each row came from."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if path in seen:
        raise SystemExit(f"{path} is included twice")
    seen.add(path)
    try:
        config = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{path}: {error}") from None
    rows = []
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += read_config(name, seen)
    for spec in config.get("spec", []):
        rows.append(dict(spec, source=str(path)))
    return rows


def read_statuses(path):
    """signoff's status of each row of spec/table.md, by the row's words."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SystemExit(f"{path}: no such file") from None
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise SystemExit(f"{path}: no table of rows")
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{path}:{number}: {len(cells)} cells, a row has 8")
        statuses[cells[0]] = {"worst": cells[2], "where": cells[4], "status": cells[7]}
    return statuses


def number(value):
    # four significant digits, and no exponent for the ohm rows
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


# command testbenches that simulate no netlist of the switch
VIEWS = {"logic": "logic view (Icarus)", "flow": "logic view (OpenROAD)"}


def netlist(run, bench, value, extraction):
    """Extracted core, schematic, another view, or signoff's own word, for the run that gave value."""
    if bench in VIEWS:
        return VIEWS[bench]
    if value.netlist == "layout":
        return f"extracted, {extraction}"
    folder = run / "spec" / bench / value.where.replace(" ", "_")
    if (folder / "cells.spice").is_file():
        kinds = provenance.cells(folder)
        if "extracted" in kinds.values():
            return f"extracted, {extraction}"
        if not kinds and value.netlist == "configured":
            return "kit devices"
    return value.netlist


def row_cells(spec, values, statuses, run, extraction):
    minimum, maximum = spec.get("min"), spec.get("max")
    limit = datasheet.limit_words(minimum, maximum)
    said = statuses.get(spec.get("about", spec["name"]), {})
    status = said.get("status", "not in signoff's table")
    if spec.get("stretch") and "stretch" not in status:
        status += " (stretch)"
    words = spec.get("about", spec["name"])
    unit = spec.get("unit", "")
    if not values:
        return [words, limit, unit, "not measured", "not measured", "", "", status]

    picked = datasheet.worst(values, minimum, maximum)
    # signoff prints its own worst to five digits, and the two picks must agree
    if said.get("worst") and abs(float(said["worst"]) - picked.value) > 1e-3 * max(1.0, abs(picked.value)):
        raise SystemExit(f"{spec['name']}: worst {picked.value:g} at {picked.where}, "
                         f"signoff's table says {said['worst']} at {said['where']}")
    usual = datasheet.typical(values)
    if usual is None:
        typical = "not run at tt"
    elif usual[2] == 1:
        typical = number(usual[0])
    elif number(usual[0]) == number(usual[1]):
        typical = f"{number(usual[0])} ({usual[2]} samples)"
    else:
        typical = f"{number(usual[0])} to {number(usual[1])} ({usual[2]} samples)"
    bench = spec["figure"].split(".")[0]
    return [words, limit, unit, typical, number(picked.value), picked.where, netlist(run, bench, picked, extraction), status]


def page(commit, sections):
    intro = (f"Every figure below comes from ``signoff run`` of {', '.join(CONFIGS)} at commit {commit}. "
             "Typical is the value at tt, or the range of the mismatch samples there. Worst is the value nearest "
             "the row's limit over every corner and sample that the row runs at (the highest for a maximum, the "
             "lowest for a minimum, the smallest margin for a window), and At names its corner. The Netlist column "
             "names the extraction: signoff/hurpi.toml simulates the core's capacitance-only extraction with each "
             "device's fingers merged and the driver's capacitance-only extraction, signoff/hurpi_core.toml the "
             "core's resistance-and-capacitance extraction with every finger, signoff/hurpi_driver.toml the "
             "driver's capacitance-only extraction alone, and signoff/hurpi_macro.toml the whole macro's "
             "resistance-and-capacitance extraction. A row that the run did not measure is printed as not "
             "measured.")
    parts = [f".. generated by tools/datasheet_tables.py from the signoff run of commit {commit}, do not edit", "",
             "Datasheet tables", "================", "", textwrap.fill(intro, 110, break_on_hyphens=False), ""]
    for key, title, rows in sections:
        parts += [title, "-" * len(title), "", f".. begin {key}", "", table(HEADER, rows), "", f".. end {key}", ""]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="commit of the signoff run, named on the page")
    parser.add_argument("--signoff", type=pathlib.Path, default=ROOT / "build" / "signoff",
                        help="folder holding each configuration's run, as signoff run leaves it")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "datasheet_tables.rst")
    args = parser.parse_args(argv)

    electrical, timing, supply, own = [], {}, [], []
    separate = {key: [] for key in OWN_SECTIONS.values()}
    names = set()
    for config in CONFIGS:
        run = args.signoff / pathlib.Path(config).stem
        try:
            values = datasheet.read_values(run / "spec" / "values.csv")
        except datasheet.DatasheetError as error:
            print(f"datasheet_tables: {error}", file=sys.stderr)
            return 1
        statuses = read_statuses(run / "spec" / "table.md")
        specs = read_config(config)
        known = {spec["name"] for spec in specs}
        unknown = sorted(set(values) - known)
        if unknown:
            print(f"datasheet_tables: {run}/spec/values.csv holds rows that {config} lacks: {', '.join(unknown)}",
                  file=sys.stderr)
            return 1
        for spec in specs:
            if spec["name"] in names:
                continue
            names.add(spec["name"])
            cells = row_cells(spec, values.get(spec["name"], []), statuses, run, EXTRACTIONS[config])
            if spec["name"] in TIMING:
                timing[spec["name"]] = cells
            elif spec["name"] in SUPPLY:
                supply.append(cells)
            elif spec["source"] == LOCKED:
                electrical.append(cells)
            elif config in OWN_SECTIONS:
                separate[OWN_SECTIONS[config]].append(cells)
            else:
                own.append(cells)

    missing = [name for name in TIMING + SUPPLY if name not in names]
    if missing:
        print(f"datasheet_tables: no row {', '.join(missing)} in {', '.join(CONFIGS)}", file=sys.stderr)
        return 1
    sections = [("electrical", "Electrical characteristics", electrical),
                ("timing", "Mode changes", [timing[name] for name in TIMING]),
                ("supply", "Supply current", supply),
                ("own", "Design rows", own),
                ("core", "Drawn core on its resistance extraction", separate["core"]),
                ("driver", "Drawn driver alone", separate["driver"]),
                ("macro", "Drawn macro on its resistance extraction", separate["macro"])]
    args.output.write_text(page(args.commit, sections))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
