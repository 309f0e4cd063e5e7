import pathlib

import numpy as np


class WrdataError(ValueError):
    pass


def read_wrdata(path, single_scale=None):
    """Read an ngspice wrdata file.

    Paired columns (x y1 x y2 ...) are ngspice's default, and every pair must
    share the same x. With wr_singlescale they are x y1 y2 .... A first line
    of names (wr_vecnames) is accepted and returned. single_scale=None takes
    the layout from that line (paired when the scale name repeats) and
    assumes pairs without it. Blank lines are skipped.

    Returns (x, ys, names): x as a 1-d array, ys as an array
    [vector, point] and names as a list of the y names, or None.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WrdataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: cannot read ({error})") from None

    header = None
    rows = []
    for number, raw in enumerate(text.splitlines(), start=1):
        tokens = raw.split()
        if not tokens:
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            if header is None and not rows:
                header = tokens
                continue
            raise WrdataError(f"{path}:{number}: non-numeric data {raw.strip()[:60]!r}") from None
        if rows and len(values) != len(rows[0]):
            raise WrdataError(f"{path}:{number}: {len(values)} columns, earlier lines have {len(rows[0])}")
        rows.append(values)

    if not rows:
        raise WrdataError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: data holds nan or inf")
    columns = table.shape[1]

    if single_scale is None:
        single_scale = bool(header) and not (len(header) % 2 == 0 and set(header[0::2]) == {header[0]})
    if single_scale:
        if columns < 2:
            raise WrdataError(f"{path}: one column, no vector after the scale")
        x, ys = table[:, 0], table[:, 1:].T
        names = header[1:] if header else None
    else:
        if columns % 2:
            raise WrdataError(f"{path}: {columns} columns, paired wrdata output has an even count")
        scales = table[:, 0::2]
        spread = np.max(np.abs(scales - scales[:, :1]))
        if spread > 1e-9 * np.max(np.abs(scales)):
            raise WrdataError(f"{path}: vectors do not share one scale (wr_singlescale output read as pairs?)")
        x, ys = table[:, 0], table[:, 1::2].T
        names = header[1::2] if header else None

    if header and len(header) != columns:
        raise WrdataError(f"{path}: header names {len(header)} columns, data has {columns}")
    if len(x) < 2 or np.any(np.diff(x) < 0):
        raise WrdataError(f"{path}: scale is not increasing")
    return x, ys, names


def read_sparameters(path, ports=3):
    """S parameters from ngspice .sp vectors written with wr_singlescale and wr_vecnames.

    The deck writes every S_i_j (for example `wrdata sp.txt S_1_1 S_1_2 ...
    S_3_3`), and ngspice puts the real and imaginary part of each in two
    columns under the same name. Returns (freq, S) with S indexed
    [frequency, to port, from port]. The reference impedance is the z0 of
    the deck's port sources, which this file does not record.
    """
    freq, ys, names = read_wrdata(path, single_scale=True)
    if names is None:
        raise WrdataError(f"{path}: no vector names, set wr_vecnames in the deck")
    if len(names) % 2 or any(names[index] != names[index + 1] for index in range(0, len(names), 2)):
        raise WrdataError(f"{path}: columns are not real and imaginary pairs of complex vectors")
    columns = {}
    for index in range(0, len(names), 2):
        columns[names[index].upper()] = ys[index] + 1j * ys[index + 1]

    matrix = np.empty((len(freq), ports, ports), dtype=complex)
    for to_port in range(1, ports + 1):
        for from_port in range(1, ports + 1):
            name = f"S_{to_port}_{from_port}"
            if name not in columns:
                raise WrdataError(f"{path}: {name} is missing")
            matrix[:, to_port - 1, from_port - 1] = columns[name]
    if np.any(np.diff(freq) <= 0):
        raise WrdataError(f"{path}: frequency does not increase")
    return freq, matrix
