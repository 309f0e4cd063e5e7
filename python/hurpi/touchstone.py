import pathlib
import re

import numpy as np

UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
FORMATS = ("RI", "MA", "DB")


class TouchstoneError(ValueError):
    pass


def port_count(path):
    match = re.fullmatch(r"\.s(\d+)p", pathlib.Path(path).suffix.lower())
    if not match or int(match.group(1)) < 1:
        raise TouchstoneError(f"{path}: extension is not .sNp, so the port count is unknown")
    return int(match.group(1))


def parse_option_line(line, where):
    tokens = line[1:].upper().split()
    unit, parameter, form, z0 = "GHZ", "S", "MA", 50.0
    seen = set()
    position = 0
    while position < len(tokens):
        token = tokens[position]
        if token in UNITS:
            unit, key = token, "unit"
        elif token in ("S", "Y", "Z", "H", "G"):
            parameter, key = token, "parameter"
        elif token in FORMATS:
            form, key = token, "format"
        elif token == "R":
            if position + 1 >= len(tokens):
                raise TouchstoneError(f"{where}: option line ends after R")
            try:
                z0 = float(tokens[position + 1])
            except ValueError:
                raise TouchstoneError(f"{where}: reference impedance {tokens[position + 1]!r} is not a number") from None
            position += 1
            key = "reference"
        else:
            raise TouchstoneError(f"{where}: unknown option {token!r}")
        if key in seen:
            raise TouchstoneError(f"{where}: option {key} given twice")
        seen.add(key)
        position += 1

    # a file that leans on the defaults is more often a wrong guess than a choice
    missing = {"unit", "parameter", "format", "reference"} - seen
    if missing:
        raise TouchstoneError(f"{where}: option line lacks {', '.join(sorted(missing))}")
    if parameter != "S":
        raise TouchstoneError(f"{where}: {parameter} parameters are not supported, only S")
    if z0 <= 0:
        raise TouchstoneError(f"{where}: reference impedance {z0} is not positive")
    return UNITS[unit], form, z0


def to_complex(first, second, form):
    if form == "RI":
        return first + 1j * second
    magnitude = first if form == "MA" else 10.0 ** (first / 20.0)
    return magnitude * np.exp(1j * np.deg2rad(second))


def read_touchstone(path):
    """Read a Touchstone v1 file of S parameters.

    Returns (freq, S, z0): freq in Hz, S as a complex array indexed
    [frequency, to port, from port] (S[:, 1, 0] is S21), and the reference
    impedance. Ports are counted from the .sNp extension. A 2-port record is
    S11 S21 S12 S22; every other size lists the matrix row by row, and a
    record may continue over several lines.
    """
    path = pathlib.Path(path)
    ports = port_count(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot read ({error})") from None

    option = None
    records = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        if line.startswith("#"):
            if option is not None:
                raise TouchstoneError(f"{where}: second option line")
            option = parse_option_line(line, where)
            continue
        if line.startswith("["):
            raise TouchstoneError(f"{where}: Touchstone v2 keyword {line.split()[0]} is not supported")
        if option is None:
            raise TouchstoneError(f"{where}: data before the option line")
        values = []
        for token in line.split():
            try:
                values.append(float(token))
            except ValueError:
                raise TouchstoneError(f"{where}: {token!r} is not a number") from None
        if not all(np.isfinite(values)):
            raise TouchstoneError(f"{where}: value is not finite")

        # a record opens with the frequency, so its first line has an odd count
        if ports <= 2 or len(values) % 2 == 1:
            records.append((where, values))
        elif not records:
            raise TouchstoneError(f"{where}: continuation line before any frequency")
        else:
            records[-1][1].extend(values)

    if option is None:
        raise TouchstoneError(f"{path}: no option line (# unit S format R z0)")
    if not records:
        raise TouchstoneError(f"{path}: no data")

    scale, form, z0 = option
    width = 1 + 2 * ports * ports
    for where, values in records:
        if len(values) != width:
            raise TouchstoneError(f"{where}: record has {len(values)} values, a {ports}-port record has {width}")
    table = np.array([values for _, values in records])
    freq = table[:, 0] * scale
    if np.any(np.diff(freq) <= 0):
        bad = int(np.argmin(np.diff(freq) > 0)) + 1
        raise TouchstoneError(f"{records[bad][0]}: frequency does not increase")

    pairs = to_complex(table[:, 1::2], table[:, 2::2], form)
    matrix = pairs.reshape(len(freq), ports, ports)
    if ports == 2:
        matrix = matrix.transpose(0, 2, 1)
    return freq, matrix, z0


def write_touchstone(path, freq, matrix, z0=50.0, form="RI", unit="GHZ", comments=()):
    path = pathlib.Path(path)
    ports = port_count(path)
    freq = np.asarray(freq, dtype=float)
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (len(freq), ports, ports):
        raise TouchstoneError(f"{path}: S has shape {matrix.shape}, expected {(len(freq), ports, ports)}")
    if form not in FORMATS or unit not in UNITS:
        raise TouchstoneError(f"{path}: unknown format {form} or unit {unit}")

    lines = [f"! {comment}" for comment in comments]
    lines.append(f"# {unit} S {form} R {z0:g}")
    for frequency, block in zip(freq, matrix):
        order = block.T if ports == 2 else block
        pairs = []
        for value in order.ravel():
            if form == "RI":
                pairs.append((value.real, value.imag))
            elif form == "MA":
                pairs.append((abs(value), np.degrees(np.angle(value))))
            else:
                pairs.append((20 * np.log10(abs(value)), np.degrees(np.angle(value))))
        rows = [pairs] if ports <= 2 else [pairs[row * ports:(row + 1) * ports] for row in range(ports)]
        head = f"{frequency / UNITS[unit]:.9g}"
        for index, row in enumerate(rows):
            text = " ".join(f"{a:.9g} {b:.9g}" for a, b in row)
            lines.append(f"{head} {text}" if index == 0 else f"{' ' * len(head)} {text}")
    path.write_text("\n".join(lines) + "\n")
