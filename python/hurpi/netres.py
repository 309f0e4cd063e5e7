import dataclasses
import re

import numpy as np

OPEN_OHMS = 1e9
SHORT_OHMS = 1e-6
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?(?:ohms?)?", re.I)

# terminal names of each kit device, and which of them carry current
DEVICES = [
    (re.compile(r"sky130_fd_pr__[np]fet_"), ("d", "g", "s", "b"), ("d", "s")),
    (re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$"), ("c0", "c1"), ("c0", "c1")),
    (re.compile(r"sky130_fd_pr__res_"), ("r0", "r1", "b"), ("r0", "r1")),
    # junctions carry no dc current
    (re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_"), ("a", "c"), ()),
]


class NetresError(ValueError):
    pass


@dataclasses.dataclass
class Terminal:
    instance: str
    terminal: str
    model: str
    node: str
    others: dict
    sizes: dict = dataclasses.field(default_factory=dict)

    def describe(self):
        around = ", ".join(f"{name} on {net_of(node)}" for name, node in self.others.items())
        return f"{self.instance} {self.terminal} of {self.model} ({around}) at {self.node}"


@dataclasses.dataclass
class Netlist:
    ports: list
    resistors: list
    terminals: list


def net_of(node):
    """Magic's resistance extraction names the pieces of net n as n__piece."""
    return node.partition("__")[0].lower()


def number(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise NetresError(f"not a number: {word}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetresError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(name, words):
    model_at = max((index for index, word in enumerate(words) if "=" not in word), default=0)
    if model_at < 1:
        raise NetresError(f"no model on {name}")
    model, nodes = words[model_at], words[:model_at]
    for pattern, names, current in DEVICES:
        if pattern.match(model.lower()):
            if len(nodes) != len(names):
                raise NetresError(f"{name}: {len(nodes)} nodes for {model}, which has {len(names)}")
            terminals = dict(zip(names, nodes))
            sizes = {}
            for word in words[model_at + 1:]:
                key, _, value = word.partition("=")
                if key.lower() in ("w", "l"):
                    sizes[key.lower()] = number(value)
            return [Terminal(name, terminal, model, terminals[terminal],
                             {other: node for other, node in terminals.items() if other != terminal}, sizes)
                    for terminal in current]
    raise NetresError(f"{name}: unknown device {model}")


def read_netlist(text, cell=None):
    """Resistors and device current terminals of one .subckt (the first, unless cell names it)."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    chosen = [index for index in starts if cell is None or lines[index].split()[1].lower() == cell.lower()]
    if not chosen:
        raise NetresError(f"no .subckt {cell} in the netlist" if cell else "no .subckt in the netlist")
    words = lines[chosen[0]].split()
    name = words[1]
    ports = [port.lower() for port in words[2:] if "=" not in port]
    resistors, terminals = [], []
    for line in lines[chosen[0] + 1:]:
        words = line.split()
        kind = words[0][0].lower()
        if line.lower().startswith(".ends"):
            return Netlist(ports, resistors, terminals)
        if kind == ".":
            raise NetresError(f"unexpected card in the subcircuit: {line}")
        if kind == "r":
            if len(words) < 4:
                raise NetresError(f"resistor with no value: {line}")
            resistors.append((words[1].lower(), words[2].lower(), number(words[3])))
        elif kind == "x":
            terminals += device(words[0], [word.lower() if "=" not in word else word for word in words[1:]])
        elif kind != "c":
            raise NetresError(f"unexpected element: {line}")
    raise NetresError(f"no .ends after .subckt {name}")


def without_finger_lumps(netlist):
    """The netlist with every resistor that ends on a transistor terminal point set to a short.

    Magic's reduced network holds a finger's contacts and diffusion there, with whatever of its strap the
    reduction folded in, so what remains is the wiring up to the fingers.
    """
    points = finger_points(netlist)
    shorted = [(a, b, SHORT_OHMS if points & {a, b} and ohms <= OPEN_OHMS else ohms) for a, b, ohms in netlist.resistors]
    return Netlist(netlist.ports, shorted, netlist.terminals)


def finger_points(netlist):
    """The terminal points of every transistor's drain and source."""
    return {terminal.node for terminal in netlist.terminals if "fet_" in terminal.model.lower()}


def resistances(netlist, pin, open_ohms=OPEN_OHMS, keep=None):
    """(ohm, terminal) for every current terminal on a piece of the pin's net, ohm the DC resistance from the pin.

    Every node named as the pin is one node, so the labelled pieces of a pin that the level above
    joins count as joined. Resistors above open_ohms are opens.
    """
    pin = pin.lower()
    if pin not in netlist.ports:
        raise NetresError(f"{pin} is not a pin of the subcircuit")
    ours = [terminal for terminal in netlist.terminals if net_of(terminal.node) == pin and (keep is None or keep(terminal))]
    if not ours:
        raise NetresError(f"no device terminal on the net of {pin}")
    touched = [item for item in netlist.resistors if pin in (net_of(item[0]), net_of(item[1]))]
    if not touched:
        raise NetresError(f"no resistor on the net of {pin}: the extraction holds no resistance")

    # the pin's component, opens removed
    links = {}
    for a, b, ohms in netlist.resistors:
        if a != b and ohms <= open_ohms:
            if ohms <= 0:
                raise NetresError(f"resistor of {ohms} ohm between {a} and {b}")
            links.setdefault(a, []).append((b, ohms))
            links.setdefault(b, []).append((a, ohms))
    reached, queue = {pin}, [pin]
    while queue:
        for other, _ in links.get(queue.pop(), []):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    lost = [terminal for terminal in ours if terminal.node not in reached]
    if lost:
        names = "; ".join(terminal.describe() for terminal in lost[:3])
        raise NetresError(f"{len(lost)} terminals on {pin} are not connected to the pin: {names}")

    # nodal solve with the pin grounded
    index = {node: place for place, node in enumerate(sorted(reached - {pin}))}
    matrix = np.zeros((len(index), len(index)))
    for node in reached:
        for other, ohms in links.get(node, []):
            if node in index:
                matrix[index[node], index[node]] += 1 / ohms
                if other in index:
                    matrix[index[node], index[other]] -= 1 / ohms
    wanted = sorted({terminal.node for terminal in ours if terminal.node != pin})
    found = {pin: 0.0}
    if wanted:
        columns = np.zeros((len(index), len(wanted)))
        for column, node in enumerate(wanted):
            columns[index[node], column] = 1.0
        solved = np.linalg.solve(matrix, columns)
        found |= {node: float(solved[index[node], column]) for column, node in enumerate(wanted)}
    return [(found[terminal.node], terminal) for terminal in ours]


def largest(netlist, pin, open_ohms=OPEN_OHMS, keep=None):
    """The largest DC resistance from the pin to a current terminal of its net, and that terminal."""
    return max(resistances(netlist, pin, open_ohms, keep), key=lambda item: (item[0], item[1].instance, item[1].terminal))
