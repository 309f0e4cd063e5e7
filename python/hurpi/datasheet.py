import csv
import dataclasses
import math
import pathlib
import re

import numpy as np

from . import rf

COLUMNS = ["row", "where", "value", "unit", "netlist"]
# a corner, one of its mismatch samples, or a statistic of the samples (mean less and plus three sigma)
WHERE = re.compile(r"^(\w+)(?: sample (\d+)|, \w+ of \d+ samples)?$")


class DatasheetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str
    sample: int | None
    value: float
    unit: str
    netlist: str


def read_values(path):
    """The values.csv that signoff leaves under spec/, as {row: [Value, ...]} in the file's order."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise DatasheetError(f"{path}: header {header}, expected {','.join(COLUMNS)}")
    rows = {}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        match = WHERE.match(where)
        if not row or not match:
            raise DatasheetError(f"{path}:{number}: row {row!r} at {where!r} is not a row at a corner")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value {value} is not finite")
        sample = int(match.group(2)) if match.group(2) else None
        rows.setdefault(row, []).append(Value(row, where, match.group(1), sample, number_value, unit, netlist))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def worst(values, minimum=None, maximum=None):
    """The value of a row that lies nearest its limit.

    A row with only a max is worst at its highest value, one with only a min
    at its lowest. A row with both is worst where the margin to the nearer
    limit is smallest, in the row's unit.
    """
    values = list(values)
    if not values:
        raise DatasheetError("no values to pick the worst of")
    if minimum is None and maximum is None:
        raise DatasheetError(f"row {values[0].row} has neither a min nor a max, so no value is worst")
    index = np.arange(len(values), dtype=float)
    numbers = np.array([value.value for value in values])
    try:
        if minimum is None:
            _, at = rf.worst_max(index, numbers)
        elif maximum is None:
            _, at = rf.worst_min(index, numbers)
        else:
            _, at = rf.worst_min(index, np.minimum(numbers - minimum, maximum - numbers))
    except rf.RfError as error:
        raise DatasheetError(f"row {values[0].row}: {error}") from None
    return values[int(at)]


def typical(values, corner="tt"):
    """The row's value at the typical corner, its samples' range there, or None when it was not run there."""
    plain = [value for value in values if value.corner == corner and value.sample is None]
    if plain:
        return plain[0].value, plain[0].value, 1
    samples = [value.value for value in values if value.corner == corner]
    if not samples:
        return None
    return min(samples), max(samples), len(samples)


def limit_words(minimum=None, maximum=None):
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}"
    if maximum is not None:
        return f"at most {maximum:g}"
    if minimum is not None:
        return f"at least {minimum:g}"
    raise DatasheetError("a row needs a min or a max")
