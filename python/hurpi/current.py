"""RMS current of the core's RF current paths against the kit's current-density limits."""

import dataclasses
import json
import math
import pathlib
import re

import numpy as np

METAL = "metal"
CUT = "cut"

# shunt units and the rf net each one hangs on, and the node capacitors between an rf net and vss
UNITS = {"t1a": "txm", "t1b": "txm", "t2": "txp", "r1a": "rxm", "r1b": "rxm", "r2": "rxp"}
NODE_CAPACITORS = {"c_ant": "ant", "c_txm": "txm", "c_rxm": "rxm"}
RF_NETS = ("ant", "txm", "txp", "rxm", "rxp")
GROUND = "vss"
# vss may come in labelled pieces that the level above joins
GROUND_PIECE = re.compile(r"^vss(?:$|[_#])")
MIM = "sky130_fd_pr__cap_mim_m3_1"
PROBE = "probe_"

MIN_SAMPLES_PER_PERIOD = 16


class CurrentError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Limit:
    kind: str
    value: float


@dataclasses.dataclass(frozen=True)
class Path:
    name: str
    net: str
    layer: str
    carries: dict
    width_um: float = 0.0
    parallel: int = 1
    cuts: int = 0


@dataclasses.dataclass(frozen=True)
class Result:
    path: Path
    current_ma: float
    limit_ma: float

    @property
    def ratio(self):
        return self.current_ma / self.limit_ma


# kit limits
LAYER_START = re.compile(r"^LAYER\s+(\S+)\s*$")
TYPE = re.compile(r"^TYPE\s+(\w+)\s*;$")
DENSITY = re.compile(r"^(ACCURRENTDENSITY|DCCURRENTDENSITY)\b")
SIMPLE_DENSITY = re.compile(r"^(ACCURRENTDENSITY\s+RMS|DCCURRENTDENSITY\s+AVERAGE)\s+([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*;$")


def read_limits(path):
    """Current limit of every layer that has one: RMS mA/um of a routing layer, mA per cut of a cut layer.

    A cut's RMS current is held to its DC-average figure, because the LEF gives cuts no RMS figure and the
    average limit is the stricter reading of the two.
    """
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CurrentError(f"cannot read {path}: {error}") from None
    limits = {}
    layer, kind, values = None, None, {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        start = LAYER_START.match(line)
        if start:
            if layer is not None:
                raise CurrentError(f"{path}:{number}: LAYER {start.group(1)} opens inside LAYER {layer}")
            layer, kind, values = start.group(1), None, {}
            continue
        if layer is None:
            continue
        if line == f"END {layer}":
            wanted = {"ROUTING": ("ACCURRENTDENSITY RMS", METAL), "CUT": ("DCCURRENTDENSITY AVERAGE", CUT)}.get(kind)
            if wanted and wanted[0] in values:
                limits[layer] = Limit(wanted[1], values[wanted[0]])
            layer = None
            continue
        typed = TYPE.match(line)
        if typed:
            kind = typed.group(1)
        elif DENSITY.match(line):
            simple = SIMPLE_DENSITY.match(line)
            if not simple:
                raise CurrentError(f"{path}:{number}: unread current density {line!r}")
            value = float(simple.group(2))
            if not value > 0:
                raise CurrentError(f"{path}:{number}: current density {value} is not positive")
            values[" ".join(simple.group(1).split())] = value
    if layer is not None:
        raise CurrentError(f"{path}: LAYER {layer} has no END")
    if not any(limit.kind == METAL for limit in limits.values()) or not any(limit.kind == CUT for limit in limits.values()):
        raise CurrentError(f"{path}: no metal and via current limits found")
    return limits


# path table
def _number(entry, key, where, integer=False):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (integer and not isinstance(value, int)):
        raise CurrentError(f"{where}: {key} is {value!r}, not a{'n integer' if integer else ' number'}")
    if not (math.isfinite(value) and value > 0):
        raise CurrentError(f"{where}: {key} is {value}, not positive")
    return value


def read_paths(path):
    """The path table that the layout script writes beside the drawing."""
    try:
        table = json.loads(pathlib.Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CurrentError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise CurrentError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict) or set(table) != {"paths"} or not isinstance(table["paths"], list) or not table["paths"]:
        raise CurrentError(f"{path}: the table must be an object holding one non-empty list, paths")
    paths, names = [], set()
    for index, entry in enumerate(table["paths"]):
        where = f"{path}: path {index}"
        if not isinstance(entry, dict):
            raise CurrentError(f"{where} is not an object")
        for key in ("name", "net", "layer"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise CurrentError(f"{where}: {key} is missing or empty")
        if len(entry["net"].split()) != 1:
            raise CurrentError(f"{where}: net {entry['net']!r} is not one name")
        where = f"{path}: path {entry['name']!r}"
        if entry["name"] in names:
            raise CurrentError(f"{where} appears twice")
        names.add(entry["name"])
        carries = entry.get("carries")
        if not isinstance(carries, dict) or not carries:
            raise CurrentError(f"{where}: carries is missing or empty")
        weights = {element: _number(carries, element, f"{where}, carries") for element in carries}
        common = {"name", "net", "layer", "carries"}
        if "cuts" in entry:
            if set(entry) != common | {"cuts"}:
                raise CurrentError(f"{where}: a via path holds exactly name, net, layer, cuts and carries")
            paths.append(Path(entry["name"], entry["net"], entry["layer"], weights,
                              cuts=_number(entry, "cuts", where, integer=True)))
        else:
            if set(entry) != common | {"width_um", "parallel"}:
                raise CurrentError(f"{where}: a metal path holds exactly name, net, layer, width_um, parallel and carries")
            paths.append(Path(entry["name"], entry["net"], entry["layer"], weights,
                              width_um=float(_number(entry, "width_um", where)),
                              parallel=_number(entry, "parallel", where, integer=True)))
    return paths


# figures
def _window(time, values, freq, start, periods):
    """Samples of a whole number of periods of freq from start, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise CurrentError("time and values differ in shape")
    if not isinstance(periods, int) or periods < 1:
        raise CurrentError(f"{periods!r} periods, at least one whole period is needed")
    stop = start + periods / freq
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise CurrentError(f"window {start:.6g} to {stop:.6g} s is not inside the record {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_PERIOD * periods:
        raise CurrentError(f"{np.count_nonzero(inside)} samples over {periods} periods, "
                           f"at least {MIN_SAMPLES_PER_PERIOD} a period are needed")
    ends = np.interp([start, stop], time, values)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([ends[0]], values[inside], [ends[1]]))


def _average(x, y):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (x[-1] - x[0]))


def rms(time, values, freq, start, periods):
    """RMS over a whole number of periods of freq from start."""
    x, y = _window(time, values, freq, start, periods)
    return math.sqrt(_average(x, y * y))


def mean(time, values, freq, start, periods):
    """Mean over a whole number of periods of freq from start, so that a node's swing drops out."""
    return _average(*_window(time, values, freq, start, periods))


def assess(paths, limits, currents_ma):
    """Each path's current and limit, both in mA.

    A piece carries the weighted sum of its elements' RMS currents shared among its parallel pieces. The sum
    of RMS currents bounds the RMS of their sum, whatever their phases.
    """
    results = []
    for path in paths:
        limit = limits.get(path.layer)
        if limit is None:
            raise CurrentError(f"path {path.name!r}: layer {path.layer} has no current limit in the LEF")
        missing = [element for element in path.carries if element not in currents_ma]
        if missing:
            raise CurrentError(f"path {path.name!r}: no simulated current for {', '.join(missing)}")
        if limit.kind == METAL:
            if not path.width_um:
                raise CurrentError(f"path {path.name!r}: {path.layer} is a metal, give width_um and parallel")
            capacity, share = path.width_um * limit.value, path.parallel
        else:
            if not path.cuts:
                raise CurrentError(f"path {path.name!r}: {path.layer} is a cut layer, give cuts")
            capacity, share = path.cuts * limit.value, 1
        current = sum(weight * currents_ma[element] for element, weight in path.carries.items()) / share
        results.append(Result(path, current, capacity))
    return results


def worst(results):
    if not results:
        raise CurrentError("no paths assessed")
    return max(results, key=lambda result: result.ratio)


def worst_by_net(results):
    nets = {}
    for result in results:
        held = nets.get(result.path.net)
        if held is None or result.ratio > held.ratio:
            nets[result.path.net] = result
    return nets


# probes in the core's netlist
def _logical_lines(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _units_of(nets):
    return {unit for unit in UNITS for net in nets if net.startswith(f"xs_{unit}_") or net.startswith(f"{unit}_")}


def _device_owner(nets, model, line):
    """The element that a device belongs to on its rf net, if any."""
    units = _units_of(nets)
    if len(units) > 1:
        raise CurrentError(f"a device joins the units {', '.join(sorted(units))}: {line}")
    if units:
        unit = units.pop()
        foreign = {net for net in nets if net in RF_NETS and net != UNITS[unit]}
        if foreign:
            raise CurrentError(f"a device of {unit} sits on {', '.join(sorted(foreign))}: {line}")
        return unit if UNITS[unit] in nets else None
    if model.lower() == MIM and len(nets) == 2:
        for name, net in NODE_CAPACITORS.items():
            others = [other for other in nets if other != net]
            if len(others) == 1 and GROUND_PIECE.match(others[0]):
                return name
    return None


def _wiring_owner(nets):
    """The unit that a wiring capacitor couples its rf net into, if any."""
    for unit, net in UNITS.items():
        others = [other for other in nets if other != net]
        if net in nets and len(others) == 1 and _units_of(others) == {unit}:
            return unit
    return None


def probe_netlist(text, cell="hurpi_core"):
    """The netlist with a 0 V source between each element and its rf net.

    An element is a shunt unit or a node capacitor. A unit is every device, and every extracted wiring
    capacitor, between an rf net and a net of the unit's own (xs_UNIT_... or UNIT_...), so its current holds the
    coupling of the rf metal onto the unit's islands. A node capacitor is the MIMs between one rf net and vss (or a piece of it).
    The element's terminals on the rf net move to a net probe_ELEMENT, and vprobe_ELEMENT runs from the rf net
    to it, so that its current flows into the element. Returns the text and the number of terminals moved for
    each element.
    """
    lines = _logical_lines(text.splitlines())
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise CurrentError(f"the netlist holds {len(starts)} definitions of {cell}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().split()[:1] == [".ends"]]
    if not ends:
        raise CurrentError(f"{cell} has no .ends")
    end = ends[0]
    ports = lines[start].lower().split()[2:]
    missing = [net for net in RF_NETS + (GROUND,) if net not in ports]
    if missing:
        raise CurrentError(f"{cell} has no port {', '.join(missing)}")

    moved = {element: 0 for element in list(UNITS) + list(NODE_CAPACITORS)}
    body = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        kind = tokens[0][0].lower() if tokens else ""
        if kind in ("x", "m"):
            positional = [token for token in tokens if "=" not in token]
            count = len(positional) - 1
        elif kind == "c" and len(tokens) >= 4:
            positional, count = tokens[:4], 3
        else:
            body.append(line)
            continue
        nets = [net.lower() for net in positional[1:count]]
        if any(net.startswith(PROBE) for net in nets):
            raise CurrentError(f"{cell} already holds a net named {PROBE}...: {line}")
        element = _wiring_owner(nets) if kind == "c" else _device_owner(nets, positional[-1], line)
        if element is None:
            body.append(line)
            continue
        net = UNITS.get(element) or NODE_CAPACITORS[element]
        rewritten = [tokens[0]] + [f"{PROBE}{element}" if index < count and token.lower() == net else token
                                   for index, token in enumerate(tokens[1:], start=1)]
        moved[element] += nets.count(net)
        body.append(" ".join(rewritten))
    absent = [element for element, terminals in moved.items() if not terminals]
    if absent:
        raise CurrentError(f"no device of {', '.join(absent)} found on its rf net in {cell}")
    probes = [f"vprobe_{element} {UNITS.get(element) or NODE_CAPACITORS[element]} {PROBE}{element} 0"
              for element in moved]
    result = lines[:start + 1] + body + ["* current probes"] + probes + lines[end:]
    return "\n".join(result) + "\n", moved
