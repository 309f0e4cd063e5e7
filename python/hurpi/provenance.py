"""Which tree a generated document was made from."""

import pathlib
import subprocess


def tree(root, output=None):
    """The commit under root, and whether tracked files other than the output differ from it."""
    root = pathlib.Path(root)
    exclude = [f":(exclude){pathlib.Path(output).resolve().relative_to(root.resolve())}"] if output else []
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True).stdout.strip() or "no commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", *exclude], cwd=root,
                             capture_output=True, text=True).stdout.strip()
    return f"the working tree over commit {commit}, with uncommitted changes" if changed else f"commit {commit}"


def cells(run):
    """Each project cell that a signoff run simulated, as "extracted" or "schematic", from the head of its cells.spice.

    run is a bench's run folder or any folder above it, whose first cells.spice is read.
    """
    run = pathlib.Path(run)
    found = [run / "cells.spice"] if (run / "cells.spice").is_file() else sorted(run.glob("**/cells.spice"))
    if not found:
        raise FileNotFoundError(f"{run}: no cells.spice, so what was simulated is unknown")
    kinds = {}
    for line in found[0].read_text().splitlines():
        if not line.startswith("*"):
            continue
        words = line[1:].strip()
        name = words.split(",")[0]
        if words.endswith((", extracted by the project", ", extracted by Magic")):
            if not name.startswith("sky130_"):
                kinds[name] = "extracted"
        elif words and " " not in words and not words.startswith("sky130_"):
            kinds.setdefault(words, "schematic")
    return kinds


def netlist_words(kinds):
    """Words for a caption, such as "extracted hurpi_core, schematic hurpi_driver"."""
    if not kinds:
        return "kit devices only"
    return ", ".join(f"{kind} {name}" for name, kind in sorted(kinds.items(), key=lambda item: (item[1], item[0])))
