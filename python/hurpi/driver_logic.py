"""Decode of the driver's gate netlist against the logic view, over every input combination."""

import itertools
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

DRIVER = "hurpi_driver"
LOGIC_CELLS = ("hurpi_driver_inverter", "hurpi_driver_nand3", "hurpi_driver_nor2")
PERMIT_CELL = "hurpi_driver_permit"
SUPPLIES = {"vdd": 1, "vss": 0}

# drive stages to the gate networks and the string switches, each with the output it follows and whether it
# is the complement
DRIVES = {
    "gtx": ("tx_isolate", False),
    "grx": ("rx_isolate", False),
    "gate_strong_b": ("gate_strong", True),
    "strong_b": ("voff_strong", True),
}

# logic view names that differ from the net's, because strong is a keyword of SystemVerilog
RENAMED = {"voff_strong": "strong"}

# permit output and the net it times, as the testbench's harness wires them
PERMITS = {
    "tx_permit": "tx_ready",
    "rx_permit": "island_ground",
    "ground_permit": "gtx",
    "charge_permit": "grx",
    "gate_done": "tx_isolate",
    "strong_done": "tx_isolate_b",
}

PORT = re.compile(r"\b(input|output)\s+logic\s+(\w+)\s*[,)]")
ROW = re.compile(r"^([01]+) ([01]+)$")
FINISH = re.compile(r"^\S*driver_logic_table\.sv:\d+: \$finish called at \d+ \(\w+\)$")


@dataclass
class Gate:
    name: str
    cell: str
    inputs: tuple
    output: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


def read_subcircuits(path):
    """Subcircuits of a SPICE file as port lists and instance lines, failing on any line it does not know."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    subcircuits = {}
    current = None
    for number, text in lines:
        words = text.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"{path}:{number}: unexpected .subckt")
            ports = [word for word in words[2:] if "=" not in word]
            if any("=" in word for word in words[2:2 + len(ports)]):
                raise ValueError(f"{path}:{number}: unreadable .subckt line")
            current = Subcircuit(words[1], ports, [])
        elif words[0] == ".ends":
            if current is None or (len(words) > 1 and words[1] != current.name):
                raise ValueError(f"{path}:{number}: unexpected .ends")
            if current.name in subcircuits:
                raise ValueError(f"{path}:{number}: {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif current is not None and words[0].startswith("x"):
            names = [index for index, word in enumerate(words) if "=" not in word]
            if len(names) < 3 or names != list(range(len(names))):
                raise ValueError(f"{path}:{number}: unreadable instance line")
            current.instances.append((number, words[0], words[names[-1]], words[1:names[-1]]))
        else:
            raise ValueError(f"{path}:{number}: line not understood: {text}")
    if current is not None:
        raise ValueError(f"{path}: {current.name} has no .ends")
    return subcircuits


def cell_table(cell):
    """Inputs, output and truth table of a static CMOS cell, from its transistors by switch level."""
    devices = []
    for number, name, model, nets in cell.instances:
        if model.startswith("sky130_fd_pr__nfet"):
            kind = 1
        elif model.startswith("sky130_fd_pr__pfet"):
            kind = 0
        else:
            raise ValueError(f"line {number}: {cell.name} holds {model}, which is not a logic transistor")
        if len(nets) != 4:
            raise ValueError(f"line {number}: {name} has {len(nets)} terminals")
        drain, gate, source, _ = nets
        devices.append((kind, gate, drain, source))

    gates = {gate for _, gate, _, _ in devices}
    channels = {net for _, _, drain, source in devices for net in (drain, source)}
    inputs = [port for port in cell.ports if port not in SUPPLIES and port in gates and port not in channels]
    outputs = [port for port in cell.ports if port not in SUPPLIES and port in channels]
    if len(outputs) != 1 or len(inputs) + 1 + len(SUPPLIES) != len(cell.ports) or \
            not set(SUPPLIES) <= set(cell.ports):
        raise ValueError(f"{cell.name} is not a single-output cell with supplies vdd and vss")
    if not gates <= set(inputs) | set(SUPPLIES):
        raise ValueError(f"{cell.name} has a transistor gated by an internal node")

    table = {}
    for values in itertools.product((0, 1), repeat=len(inputs)):
        level = dict(zip(inputs, values), **SUPPLIES)
        reached = {outputs[0]}
        frontier = [outputs[0]]
        while frontier:
            node = frontier.pop()
            if node in SUPPLIES:
                continue
            for kind, gate, drain, source in devices:
                if level[gate] == kind and node in (drain, source):
                    other = source if node == drain else drain
                    if other not in reached:
                        reached.add(other)
                        frontier.append(other)
        pulled = [SUPPLIES[supply] for supply in SUPPLIES if supply in reached]
        if len(pulled) != 1:
            raise ValueError(f"{cell.name} output {'fights' if pulled else 'floats'} for inputs {values}")
        table[values] = pulled[0]
    return inputs, outputs[0], table


class Netlist:
    """Logic gates of the driver and the permits around them."""

    def __init__(self, path):
        subcircuits = read_subcircuits(path)
        missing = [name for name in (DRIVER, PERMIT_CELL, *LOGIC_CELLS) if name not in subcircuits]
        if missing:
            raise ValueError(f"{path} does not define {' '.join(missing)}")
        tables = {name: cell_table(subcircuits[name]) for name in LOGIC_CELLS}
        permit_ports = subcircuits[PERMIT_CELL].ports

        self.gates = {}
        self.tables = {}
        self.drivers = {}
        self.permits = {}
        self.nets = set(subcircuits[DRIVER].ports)
        for number, name, cell, nets in subcircuits[DRIVER].instances:
            self.nets.update(nets)
            if cell in subcircuits and len(nets) != len(subcircuits[cell].ports):
                raise ValueError(f"line {number}: {name} has {len(nets)} nets for {cell}")
            if cell in LOGIC_CELLS:
                inputs, output, table = tables[cell]
                pins = dict(zip(subcircuits[cell].ports, nets))
                gate = Gate(name, cell, tuple(pins[pin] for pin in inputs), pins[output])
                if gate.output in self.drivers or gate.output in SUPPLIES:
                    raise ValueError(f"line {number}: {gate.output} is driven twice")
                self.gates[name] = gate
                self.tables[name] = table
                self.drivers[gate.output] = gate
            elif cell == PERMIT_CELL:
                pins = dict(zip(permit_ports, nets))
                if "permit" not in pins or "other" not in pins:
                    raise ValueError(f"{PERMIT_CELL} has no ports other and permit")
                self.permits[pins["permit"]] = pins["other"]
        if not self.gates:
            raise ValueError(f"{path}: {DRIVER} has no logic gates")

    def value(self, net, inputs, through=(), visiting=()):
        """Level of a net with the given nets held, evaluated through the gates that drive it."""
        if net in inputs and net not in through:
            return inputs[net]
        if net in SUPPLIES:
            return SUPPLIES[net]
        if net not in self.drivers:
            raise ValueError(f"{net} is driven by no logic gate and is not an input of the logic view")
        if net in visiting:
            raise ValueError(f"{net} is on a loop of logic gates")
        gate = self.drivers[net]
        levels = tuple(self.value(source, inputs, through, visiting + (net,)) for source in gate.inputs)
        return self.tables[gate.name][levels]

    def cone(self, net, inputs, through=(), visiting=()):
        """Gates between a net and the held nets, and the nets where it stops."""
        if net in SUPPLIES:
            return set(), set()
        if (net in inputs and net not in through) or net not in self.drivers:
            return set(), {net}
        if net in visiting:
            raise ValueError(f"{net} is on a loop of logic gates")
        gate = self.drivers[net]
        names, leaves = {gate.name}, set()
        for source in gate.inputs:
            more_names, more_leaves = self.cone(source, inputs, through, visiting + (net,))
            names |= more_names
            leaves |= more_leaves
        return names, leaves


def rtl_ports(path):
    ports = PORT.findall(Path(path).read_text())
    inputs = [name for direction, name in ports if direction == "input"]
    outputs = [name for direction, name in ports if direction == "output"]
    if not inputs or not outputs:
        raise ValueError(f"{path}: no input or output ports found")
    return inputs, outputs


def rtl_table(path, module="hurpi_mode"):
    """The logic view's outputs for every input combination, from Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    inputs, outputs = rtl_ports(path)
    bench = "\n".join([
        "module driver_logic_table;",
        *(f"  logic {name};" for name in inputs + outputs),
        f"  {module} dut (.*);",
        "  initial begin",
        f"    for (int i = 0; i < {2 ** len(inputs)}; i++) begin",
        f"      {{{', '.join(inputs)}}} = i;",
        f"      #1 $display(\"%b %b\", {{{', '.join(inputs)}}}, {{{', '.join(outputs)}}});",
        "    end",
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ])
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "driver_logic_table.sv"
        image = Path(folder) / "driver_logic_table.vvp"
        source.write_text(bench)
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(path)],
                               capture_output=True, text=True)
        if built.returncode != 0 or built.stdout.strip() or built.stderr.strip():
            raise RuntimeError(f"iverilog failed on {path}:\n{built.stdout}{built.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        if run.returncode != 0 or run.stderr.strip():
            raise RuntimeError(f"vvp failed on {path}:\n{run.stdout}{run.stderr}")

    table = {}
    for line in run.stdout.splitlines():
        match = ROW.match(line)
        if match and len(match.group(1)) == len(inputs) and len(match.group(2)) == len(outputs):
            key = tuple(int(bit) for bit in match.group(1))
            table[key] = dict(zip(outputs, (int(bit) for bit in match.group(2))))
        elif not FINISH.match(line):
            raise RuntimeError(f"unreadable line from the truth table of {path}: {line!r}")
    if len(table) != 2 ** len(inputs):
        raise RuntimeError(f"{path}: {len(table)} of {2 ** len(inputs)} input combinations were read")
    return inputs, outputs, table


def compare(netlist_path, rtl_path):
    """Differences between the driver's gates and the logic view, empty where they agree."""
    netlist = Netlist(netlist_path)
    inputs, outputs, table = rtl_table(rtl_path)
    problems = []

    nets = {name: RENAMED.get(name, name) for name in inputs + outputs}
    absent = [name for name in inputs if nets[name] not in netlist.nets]
    undriven = [name for name in outputs if nets[name] not in netlist.drivers]
    unknown = [net for net in DRIVES if net not in netlist.drivers]
    if absent:
        problems.append(f"logic view inputs with no net in the driver: {' '.join(absent)}")
    if undriven:
        problems.append(f"logic view outputs that no logic gate drives: {' '.join(undriven)}")
    if unknown:
        problems.append(f"drive nets that no logic gate drives: {' '.join(unknown)}")
    if problems:
        return problems

    # outputs, then the drive stages, each through its own driver
    held = {nets[name] for name in inputs}
    covered, leaves = set(), set()
    for net in [nets[name] for name in outputs] + list(DRIVES):
        names, stops = netlist.cone(net, held, through=(net,) if net in DRIVES else ())
        covered |= names
        leaves |= stops
    for net in sorted(leaves - held):
        problems.append(f"{net} feeds the driver's logic but is not an input of the logic view")
    if problems:
        return problems

    mismatches = {}
    for combination, levels in table.items():
        values = {nets[name]: level for name, level in zip(inputs, combination)}
        for name in outputs:
            if netlist.value(nets[name], values) != levels[name]:
                mismatches.setdefault(name, combination)
        for net, (name, inverted) in DRIVES.items():
            if netlist.value(net, values, through=(net,)) != levels[name] ^ inverted:
                mismatches.setdefault(net, combination)
    for net, combination in mismatches.items():
        state = " ".join(f"{name}={level}" for name, level in zip(inputs, combination))
        problems.append(f"{net} differs from the logic view, first at {state}")

    for name in sorted(set(netlist.gates) - covered):
        problems.append(f"{name} has no counterpart in the logic view")

    # permits
    for permit, source in sorted(netlist.permits.items()):
        if permit not in PERMITS:
            problems.append(f"permit output {permit} is not a timed input of the logic view")
        elif source != PERMITS[permit]:
            problems.append(f"{permit} times {source}, where the logic view's harness times {PERMITS[permit]}")
    for permit in sorted(set(PERMITS) - set(netlist.permits)):
        problems.append(f"no permit drives {permit}")
    for permit in sorted(set(PERMITS) - set(held)):
        problems.append(f"{permit} is not an input of the logic view")
    return problems
