"""Figures that a command testbench printed as "name = number" lines."""

import pathlib
import re

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class LogError(ValueError):
    pass


def read_figures(log, required):
    """Every figure of a log, which must hold the figure named required."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise LogError(f"cannot read {log}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LogError(f"{log}: {line.strip()!r} is not a number") from None
    if required not in figures:
        raise LogError(f"{log}: no {required}")
    return figures


def corner_figures(folder, bench, corners, required):
    """The figures of one bench at each corner of a signoff output folder."""
    return {corner: read_figures(pathlib.Path(folder) / "spec" / bench / corner / "command.log", required)
            for corner in corners}


def figure(figures, corner, name):
    """One figure of corner_figures, which must be there."""
    if name not in figures[corner]:
        raise LogError(f"{name} is missing at {corner}")
    return figures[corner][name]
