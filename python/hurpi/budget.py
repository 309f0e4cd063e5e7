import dataclasses
import math
import pathlib
import re

import numpy as np

from . import rf

F0 = 2.45e9
BAND = (2.40e9, 2.48e9)
Z0 = 50.0
SHORT = 1e-9

# area capacitance at cap low and high over nominal (2.0 fF/um2)
MIM_CORNERS = {"low": 1.78 / 2.0, "nominal": 1.0, "high": 2.23 / 2.0}
RON = {"passive": (0.0, 0.0), "tt": (1.2, 2.4), "ss_hot": (2.0, 4.0)}
PORTS = {"ant": 1, "tx": 2, "rx": 3}


class BudgetError(ValueError):
    pass


def series(z):
    z = np.asarray(z, dtype=complex)
    abcd = np.zeros(z.shape + (2, 2), dtype=complex)
    abcd[..., 0, 0] = abcd[..., 1, 1] = 1
    abcd[..., 0, 1] = z
    return abcd


def shunt(y):
    y = np.asarray(y, dtype=complex)
    abcd = np.zeros(y.shape + (2, 2), dtype=complex)
    abcd[..., 0, 0] = abcd[..., 1, 1] = 1
    abcd[..., 1, 0] = y
    return abcd


def cascade(*stages):
    result = stages[0]
    for stage in stages[1:]:
        result = result @ stage
    return result


def abcd_to_s(abcd, z0=Z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s = np.empty(abcd.shape, dtype=complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[..., 0, 1] = 2 * (a * d - b * c) / denominator
    s[..., 1, 0] = 2 / denominator
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def input_impedance(abcd, load, side=1):
    """Impedance into port side (1 or 2) with load on the other port."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    if side == 1:
        return (a * load + b) / (c * load + d)
    return (d * load + b) / (c * load + a)


def inductor_impedance(inductance, w, q=10.0, f_q=F0):
    # series r is fixed at its value for q at f_q, as in the lumped inductor cell
    resistance = 0.0 if math.isinf(q) else 2 * math.pi * f_q * inductance / q
    return 1j * w * inductance + resistance


def mim_admittance(capacitance, w, q=math.inf, f_q=F0):
    if capacitance < 0:
        raise BudgetError(f"negative MIM capacitance {capacitance:.4g} F")
    if capacitance == 0:
        return np.zeros_like(w, dtype=complex)
    esr = 0.0 if math.isinf(q) else 1.0 / (2 * math.pi * f_q * capacitance * q)
    return 1.0 / (esr + 1.0 / (1j * w * capacitance))


@dataclasses.dataclass(frozen=True)
class Shunt:
    """One shunt switch in ohms and farads.

    On, it is ron in series with its DC blocks (c_block, infinite for none).
    Off, it is coff with r_body in series (Coff loss and the kit's body
    resistors) and rp in parallel (gate and body networks). The 10 kohm
    default for rp is the plan's gate resistor of a 1000 um device and
    stands until the block .sp of each off shunt gives its own value.
    """

    ron: float
    coff: float
    rp: float = 10e3
    r_body: float = 0.0
    c_block: float = math.inf

    def admittance(self, on, w):
        if on:
            block = 0.0 if math.isinf(self.c_block) else 1.0 / (1j * w * self.c_block)
            impedance = self.ron + block
            return 1.0 / np.where(np.abs(impedance) < SHORT, SHORT, impedance)
        capacitive = 1j * w * self.coff / (1 + 1j * w * self.coff * self.r_body)
        return capacitive + (0.0 if math.isinf(self.rp) else 1.0 / self.rp)


@dataclasses.dataclass(frozen=True)
class Arm:
    """One arm, antenna side first.

    c_inner and c_port are whole node capacitances, Coff and wiring
    included, so the MIM at a node is the total less its shunt's coff and
    the wiring (wire_inner, wire_port). Only the MIM part follows the MIM
    corner.
    """

    l_near: float
    l_far: float
    c_inner: float
    c_port: float
    near: Shunt
    far: Shunt
    wire_inner: float = 0.0
    wire_port: float = 0.0


@dataclasses.dataclass(frozen=True)
class Network:
    """Both arms on the antenna node.

    c_ant is the antenna node MIM and r_line the line's DC return. q is the
    inductors' Q at 2.45 GHz, mim the MIM corner factor, mim_q the MIMs' Q
    (infinite for ideal MIMs) and r_wire a series wiring resistance at each
    inductor.
    """

    tx: Arm
    rx: Arm
    c_ant: float
    r_line: float = 50e3
    q: float = 10.0
    mim: float = 1.0
    mim_q: float = math.inf
    r_wire: float = 0.0

    def with_shunts(self, **changes):
        def arm(side):
            return dataclasses.replace(side, near=dataclasses.replace(side.near, **changes),
                                       far=dataclasses.replace(side.far, **changes))
        return dataclasses.replace(self, tx=arm(self.tx), rx=arm(self.rx))


def plan(corner="tt", mim="nominal"):
    """The plan's start values, Ron at corner and MIM at one of MIM_CORNERS.

    The TX stacks carry DC blocks of 5 ohm reactance in all at 2.45 GHz,
    the plan's upper bound. MIM ESR, Coff loss and wiring resistance are
    zero until block runs and extraction give them.
    """
    near, far = RON[corner]
    block = 1.0 / (2 * math.pi * F0 * 5.0)
    tx = Arm(l_near=3.2e-9, l_far=2.4e-9, c_inner=1.29e-12, c_port=0.32e-12,
             near=Shunt(near, 0.30e-12, c_block=block), far=Shunt(far, 0.15e-12, c_block=block))
    rx = Arm(l_near=3.1e-9, l_far=2.0e-9, c_inner=1.16e-12, c_port=0.18e-12,
             near=Shunt(near, 0.25e-12), far=Shunt(far, 0.13e-12), wire_port=0.05e-12)
    return Network(tx=tx, rx=rx, c_ant=1.97e-12, mim=MIM_CORNERS[mim])


CELLS = pathlib.Path(__file__).resolve().parents[2] / "cells"
INDUCTOR_LINE = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+hurpi_inductor\s+l=([0-9.]+)n", re.MULTILINE)


def top_inductors(cells=CELLS):
    """The four inductors of hurpi_switch, in H, keyed by their core nodes (tx and rx are the core's txp and rxp)."""
    try:
        top = (cells / "hurpi_switch.spice").read_text()
    except OSError as error:
        raise BudgetError(f"cannot read the netlist: {error}") from None
    rename = {"tx": "txp", "rx": "rxp"}
    inductors = {}
    for first, second, henry in INDUCTOR_LINE.findall(top):
        inductors[(rename.get(first, first), rename.get(second, second))] = float(henry) * 1e-9
    wanted = {frozenset(pair) for pair in (("ant", "txm"), ("txm", "txp"), ("ant", "rxm"), ("rxm", "rxp"))}
    if {frozenset(pair) for pair in inductors} != wanted or len(inductors) != 4:
        raise BudgetError(f"hurpi's inductors are not the four of the two arms: {sorted(inductors)}")
    return inductors


def textbook(mim="nominal", ron=(0.0, 0.0), q=10.0):
    """Two quarter-wave Pi sections per arm, L = Z0/w and C = 1/(w Z0) at 2.45 GHz.

    Node C is 1.30 pF at the port, 2.60 pF at the inner node and 2.60 pF at
    the shared antenna node, all MIM. Off shunts are ideal (no Coff, no
    loss), and ron sets the on shunts (near, far).
    """
    w0 = 2 * math.pi * F0
    inductance, capacitance = Z0 / w0, 1.0 / (w0 * Z0)
    ideal = dict(coff=0.0, rp=math.inf)
    arm = Arm(l_near=inductance, l_far=inductance, c_inner=2 * capacitance, c_port=capacitance,
              near=Shunt(ron[0], **ideal), far=Shunt(ron[1], **ideal))
    return Network(tx=arm, rx=arm, c_ant=2 * capacitance, r_line=math.inf, q=q, mim=MIM_CORNERS[mim])


def node_admittance(net, total, wire, device, on, w):
    fixed = total - device.coff - wire
    if fixed < -1e-18:
        raise BudgetError(f"node C {total:.4g} F is below its shunt's Coff and wiring ({device.coff + wire:.4g} F)")
    return mim_admittance(max(fixed, 0.0) * net.mim, w, net.mim_q) + 1j * w * wire + device.admittance(on, w)


def arm_elements(net, arm, on, w):
    """Port node admittance, far inductor, inner node admittance, near inductor."""
    port = node_admittance(net, arm.c_port, arm.wire_port, arm.far, on, w)
    inner = node_admittance(net, arm.c_inner, arm.wire_inner, arm.near, on, w)
    far = inductor_impedance(arm.l_far, w, net.q) + net.r_wire
    near = inductor_impedance(arm.l_near, w, net.q) + net.r_wire
    return port, far, inner, near


def arm_abcd(net, arm, on, freq):
    """ABCD of one arm from its port to the antenna node, shunts on or off."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    port, far, inner, near = arm_elements(net, arm, on, w)
    return cascade(shunt(port), series(far), shunt(inner), series(near))


def antenna_admittance(net, freq):
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    line = 0.0 if math.isinf(net.r_line) else 1.0 / net.r_line
    return mim_admittance(net.c_ant * net.mim, w, net.mim_q) + line


def shunt_states(mode):
    states = {"tx": (False, True), "rx": (True, False), "isolate": (True, True)}
    if mode not in states:
        raise BudgetError(f"mode {mode!r} is not one of {', '.join(states)}")
    return states[mode]


NODES = ("ant", "txp", "rxp", "txm", "rxm")


def add_branch(y, first, second, admittance):
    y[:, first, first] += admittance
    y[:, second, second] += admittance
    y[:, first, second] -= admittance
    y[:, second, first] -= admittance


def solve_ports(y, z0=Z0):
    """3-port S of a nodal matrix over NODES, indexed [frequency, to, from].

    The matrix is solved with every port terminated in z0, which stays
    regular where a lossless arm is exactly a half wave and its own
    admittance matrix does not exist.
    """
    y = np.array(y, dtype=complex)
    for node in range(3):
        y[:, node, node] += 1.0 / z0
    ports = np.linalg.inv(y)[:, :3, :3]
    return 2.0 / z0 * ports - np.eye(3)


def s_matrix(net, mode, freq, z0=Z0):
    """3-port S with ports 1 ANT, 2 TX, 3 RX, indexed [frequency, to, from]."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    w = 2 * np.pi * freq
    tx_on, rx_on = shunt_states(mode)

    y = np.zeros((len(freq), 5, 5), dtype=complex)
    y[:, 0, 0] = antenna_admittance(net, freq)
    for arm, on, port_node, inner_node in ((net.tx, tx_on, 1, 3), (net.rx, rx_on, 2, 4)):
        port, far, inner, near = arm_elements(net, arm, on, w)
        y[:, port_node, port_node] += port
        y[:, inner_node, inner_node] += inner
        add_branch(y, port_node, inner_node, 1.0 / far)
        add_branch(y, inner_node, 0, 1.0 / near)
    return solve_ports(y, z0)


def path_abcd(net, mode, freq, z0=Z0):
    """Active arm from its port to ANT, the idle arm a shunt there with its port in z0."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    shunt_states(mode)
    if mode == "isolate":
        raise BudgetError("no arm is active in isolate mode")
    active, idle = (net.tx, net.rx) if mode == "tx" else (net.rx, net.tx)
    idle_abcd = arm_abcd(net, idle, True, freq)
    idle_admittance = 1.0 / input_impedance(idle_abcd, z0, side=2)
    return cascade(arm_abcd(net, active, False, freq), shunt(antenna_admittance(net, freq) + idle_admittance))


def insertion_loss(net, mode, freq=F0):
    """Transmit loss TX to ANT in mode tx, receive loss ANT to RX in mode rx."""
    matrix = s_matrix(net, mode, freq)
    if mode == "tx":
        return float(rf.insertion_loss_db(matrix, PORTS["ant"], PORTS["tx"])[0])
    if mode == "rx":
        return float(rf.insertion_loss_db(matrix, PORTS["rx"], PORTS["ant"])[0])
    raise BudgetError(f"mode {mode!r} has no insertion loss")


def figures(net, points=81, isolation=True):
    """Insertion loss at 2.45 GHz, worst isolation and return loss over the band.

    Leave out isolation for a network with shorted shunts, where it is
    unbounded.
    """
    sweep = np.linspace(*BAND, points)
    tx = s_matrix(net, "tx", sweep)
    rx = s_matrix(net, "rx", sweep)
    at = int(np.argmin(np.abs(sweep - F0)))
    if not math.isclose(sweep[at], F0):
        raise BudgetError("sweep misses 2.45 GHz")
    return_loss = np.concatenate([rf.return_loss_db(tx, 1), rf.return_loss_db(tx, 2),
                                  rf.return_loss_db(rx, 1), rf.return_loss_db(rx, 3)])
    result = {
        "tx_il_db": float(rf.insertion_loss_db(tx, 1, 2)[at]),
        "rx_il_db": float(rf.insertion_loss_db(rx, 3, 1)[at]),
        "rl_db": rf.worst_max(np.tile(sweep, 4), return_loss)[0],
    }
    if isolation:
        result["iso_db"] = rf.worst_min(sweep, rf.isolation_db(tx, 2, 3))[0]
    return result


LOSSES = {
    "inductor_q": lambda net: dataclasses.replace(net, q=math.inf),
    "ron": lambda net: net.with_shunts(ron=0.0),
    "bias_networks": lambda net: dataclasses.replace(net.with_shunts(rp=math.inf), r_line=math.inf),
    "coff_body": lambda net: net.with_shunts(r_body=0.0),
    "mim_esr": lambda net: dataclasses.replace(net, mim_q=math.inf),
    "wiring": lambda net: dataclasses.replace(net, r_wire=0.0),
}


def loss_split(net, mode, freq=F0):
    """Insertion loss taken apart by removing one loss at a time.

    Each line is the total minus the loss with that mechanism ideal, so the
    lines need not add up to the total exactly. mismatch is the loss left
    with every mechanism ideal.
    """
    total = insertion_loss(net, mode, freq)
    split = {"total": total}
    lossless = net
    for name, remove in LOSSES.items():
        split[name] = total - insertion_loss(remove(net), mode, freq)
        lossless = remove(lossless)
    split["mismatch"] = insertion_loss(lossless, mode, freq)
    return split


def worst_isolation(net, points=81):
    sweep = np.linspace(*BAND, points)
    return rf.worst_min(sweep, rf.isolation_db(s_matrix(net, "tx", sweep), 2, 3))[0]


def isolation_split(net, points=81):
    """Transmit-mode isolation, worst over the band, and its change with each loss ideal.

    Ron is the isolating mechanism itself, so in place of removing it the
    two-shunt limit of the receive arm's Ron is given.
    """
    total = worst_isolation(net, points)
    split = {"total": total}
    for name, remove in LOSSES.items():
        if name != "ron":
            split[name] = total - worst_isolation(remove(net), points)
    split["ron_limit"] = isolation_limit_db(net.rx.near.ron, net.rx.far.ron)
    return split


def arm_phase_deg(net, mode, freq=F0, ladder_only=False):
    """Phase lag from the active port to ANT, degrees, in (0, 360].

    The path includes the antenna node and the idle arm. With ladder_only
    the arm is taken alone, from its port node to the antenna end of its
    near inductor, between 50 ohm ports.
    """
    if ladder_only:
        if mode not in ("tx", "rx"):
            raise BudgetError(f"mode {mode!r} has no active arm")
        abcd = arm_abcd(net, net.tx if mode == "tx" else net.rx, False, freq)
    else:
        abcd = path_abcd(net, mode, freq)[0]
    lag = -math.degrees(np.angle(abcd_to_s(abcd)[1, 0]))
    return lag % 360.0 or 360.0


def isolation_limit_db(ron1, ron2, z0=Z0):
    """20 lg(Z0^2 / (2 Ron1 Ron2)), two shunts a quarter wave apart between z0 ports."""
    if ron1 <= 0 or ron2 <= 0:
        raise BudgetError("isolation limit needs positive Ron")
    return 20.0 * math.log10(z0 ** 2 / (2.0 * ron1 * ron2))


TUNED = ("tx.l_near", "tx.l_far", "tx.c_inner", "tx.c_port", "rx.l_near", "rx.l_far", "rx.c_inner", "c_ant")


def get_value(net, name):
    value = net
    for part in name.split("."):
        value = getattr(value, part)
    return value


def set_value(net, name, value):
    head, _, rest = name.partition(".")
    if not rest:
        return dataclasses.replace(net, **{head: value})
    return dataclasses.replace(net, **{head: set_value(getattr(net, head), rest, value)})


def match_objective(net, target_rl_db=-20.0, min_iso_db=0.0, freq=F0):
    tx = s_matrix(net, "tx", freq)
    rx = s_matrix(net, "rx", freq)
    worst = max(float(rf.return_loss_db(tx, port)[0]) for port in (1, 2))
    worst = max(worst, *(float(rf.return_loss_db(rx, port)[0]) for port in (1, 3)))
    loss = float(rf.insertion_loss_db(tx, 1, 2)[0] + rf.insertion_loss_db(rx, 3, 1)[0])
    shortfall = max(0.0, min_iso_db - float(rf.isolation_db(tx, 2, 3)[0]))
    return max(worst, target_rl_db) + loss + shortfall


def tune(net, names=TUNED, target_rl_db=-20.0, min_iso_db=None, freq=F0, step=0.05, min_step=1e-3,
         max_evaluations=5000):
    """Coordinate search on element values for a match at freq.

    Every return loss of both modes is driven down to target_rl_db, and
    below that the sum of both insertion losses is minimised. Isolation at
    freq must stay at min_iso_db or above, by default its starting value,
    because a shorter port-side inductor buys loss with isolation. Steps are
    relative and halve when no single change improves the objective.
    Returns (network, objective).
    """
    if min_iso_db is None:
        min_iso_db = float(rf.isolation_db(s_matrix(net, "tx", freq), 2, 3)[0])
    best = match_objective(net, target_rl_db, min_iso_db, freq)
    evaluations = 1
    while step >= min_step:
        improved = False
        for name in names:
            for sign in (1, -1):
                trial_value = get_value(net, name) * (1 + sign * step)
                try:
                    trial = set_value(net, name, trial_value)
                    score = match_objective(trial, target_rl_db, min_iso_db, freq)
                except BudgetError:
                    continue
                evaluations += 1
                if score < best - 1e-9:
                    net, best, improved = trial, score, True
                    break
            if evaluations >= max_evaluations:
                raise BudgetError(f"tuner gave up after {evaluations} evaluations at step {step:.4g}")
        if not improved:
            step /= 2
    return net, best
