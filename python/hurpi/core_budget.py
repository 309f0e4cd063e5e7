import math

import numpy as np

from . import budget, rf
from .budget import BudgetError, F0, NODES, Z0

# nodes whose shunts are off in each mode, as indices of NODES
OFF_NODES = {"tx": (1, 3), "rx": (2, 4)}
VARIANTS = ("full", "ron", "bias", "body", "wiring")
# the lines that add up to the loss, body_resistors being part of coff_body
DISSIPATIVE = ("inductor_q", "ron", "bias_networks", "coff_body")


def s_to_y(s, z0=Z0):
    """Admittance matrices of S matrices [frequency, to, from] with z0 at every port."""
    s = np.asarray(s, dtype=complex)
    unit = np.eye(s.shape[-1])
    return np.linalg.solve((unit + s).transpose(0, 2, 1), (unit - s).transpose(0, 2, 1)).transpose(0, 2, 1) / z0


def ground_admittance(core_y):
    """Each node's admittance to ground, its row sum, indexed [frequency, node]."""
    return np.sum(core_y, axis=2)


def with_inductors(core_y, inductors, freq, q=10.0):
    """The core's nodal matrix over NODES with the four off-core inductors added."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    y = np.array(core_y, dtype=complex)
    if y.shape != (len(w), 5, 5):
        raise BudgetError(f"core admittance has shape {y.shape}, expected ({len(w)}, 5, 5)")
    for (first, second), inductance in inductors.items():
        impedance = budget.inductor_impedance(inductance, w, q)
        budget.add_branch(y, NODES.index(first), NODES.index(second), 1.0 / impedance)
    return y


def switch_s(core_y, inductors, freq, q=10.0, z0=Z0):
    """3-port S of the switch (1 ANT, 2 TX, 3 RX) from the core's 5-port admittance."""
    return budget.solve_ports(with_inductors(core_y, inductors, freq, q), z0)


def figures(runs, inductors, freq, q=10.0):
    """TX and RX loss at 2.45 GHz and isolation, worst over the band, from one run of each mode."""
    tx = switch_s(runs["tx"], inductors, freq, q)
    rx = switch_s(runs["rx"], inductors, freq, q)
    return {"tx_il_db": float(rf.at_frequency(freq, rf.insertion_loss_db(tx, 1, 2), F0)),
            "rx_il_db": float(rf.at_frequency(freq, rf.insertion_loss_db(rx, 3, 1), F0)),
            "iso_db": rf.worst_min(*rf.band(freq, rf.isolation_db(tx, 2, 3), *budget.BAND))[0]}


def without_conductance(full, other):
    """The full run's admittance less the conductance that each node loses in the other run.

    Only the real part is taken, so that a capacitance that the other run
    also changes does not detune the network.
    """
    result = {}
    for mode in OFF_NODES:
        y = np.array(full[mode], dtype=complex)
        drop = ground_admittance(full[mode]).real - ground_admittance(other[mode]).real
        for node in range(y.shape[1]):
            y[:, node, node] -= drop[:, node]
        result[mode] = y
    return result


def without_off_loss(full, bias):
    """The full run's admittance less the off shunts' own conductance.

    bias is the run with the bias networks opened at RF, so their share of
    an off node's conductance is the drop from full to bias. What is left of
    the node's conductance is Coff's loss with the kit's body resistors, and
    is removed.
    """
    result = {}
    for mode, nodes in OFF_NODES.items():
        y = np.array(full[mode], dtype=complex)
        total = ground_admittance(full[mode]).real
        networks = total - ground_admittance(bias[mode]).real
        for node in nodes:
            y[:, node, node] -= total[:, node] - networks[:, node]
        result[mode] = y
    return result


def split(runs, inductors, freq, q=10.0):
    """Loss and isolation taken apart, each line the drop when one mechanism is made ideal.

    runs holds the core's admittance per variant and mode: full, ron (the
    on shunts' channels shorted), bias (the bias networks opened at RF, of
    which only the conductance is taken),
    body (the kit's body resistors removed) and wiring (the extraction's
    capacitors removed). A line is the total less the figure without that
    mechanism, so an isolation line is the isolation that it adds. Ron is
    what isolates, so isolation has no Ron line. The extraction holds
    capacitance only, so the wiring line is a detuning and stays out of the
    sum. rest is the loss less the dissipative lines: mismatch and what the
    lines share.
    """
    missing = [name for name in VARIANTS if name not in runs]
    if missing:
        raise BudgetError(f"no core run for {', '.join(missing)}")
    total = figures(runs["full"], inductors, freq, q)
    variants = {
        "inductor_q": figures(runs["full"], inductors, freq, math.inf),
        "ron": figures(runs["ron"], inductors, freq, q),
        "bias_networks": figures(without_conductance(runs["full"], runs["bias"]), inductors, freq, q),
        "coff_body": figures(without_off_loss(runs["full"], runs["bias"]), inductors, freq, q),
        "body_resistors": figures(runs["body"], inductors, freq, q),
        "wiring": figures(runs["wiring"], inductors, freq, q),
    }
    lines = {}
    for figure in ("tx_il_db", "rx_il_db", "iso_db"):
        lines[figure] = {"total": total[figure]}
        for name, values in variants.items():
            if figure == "iso_db" and name == "ron":
                continue
            drop = total[figure] - values[figure]
            lines[figure][name] = drop
        if figure != "iso_db":
            counted = [value for name, value in lines[figure].items() if name in DISSIPATIVE]
            lines[figure]["rest"] = total[figure] - sum(counted)
    return lines


def node_values(runs, freq):
    """Each node's admittance to ground at 2.45 GHz, keyed by (variant, mode), indexed by node."""
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(freq - F0)))
    if not math.isclose(freq[index], F0, rel_tol=1e-6):
        raise BudgetError("the sweep misses 2.45 GHz")
    return {(variant, mode): ground_admittance(y)[index] for variant, modes in runs.items() for mode, y in modes.items()}


def pi_network(runs, inductors, freq, q=10.0):
    """A budget Network of lumped elements fitted to the core runs at 2.45 GHz.

    Each shunt node is split into its fixed part and one shunt. The fixed
    part is the node's admittance with that arm's shunt devices removed
    (the open run, with the arm on). Ron, and as a series capacitance the
    DC blocks and the on devices' capacitance, come from the node with the
    arm on, less that. The bias networks' conductance comes from the choked
    run, and Coff takes a series resistance that carries the rest of the off
    node's conductance.
    """
    w = 2 * math.pi * F0
    y = node_values(runs, freq)
    inductance = {frozenset(pair): value for pair, value in inductors.items()}

    def shunt(node, off_mode, on_mode):
        off, on = y[("full", off_mode)][node], y[("full", on_mode)][node]
        fixed = y[("open", on_mode)][node].imag / w
        impedance = 1 / (on - y[("open", on_mode)][node])
        if impedance.imag > 1e-6 * abs(impedance):
            raise BudgetError(f"node {NODES[node]}: the on shunt is not resistive and capacitive ({impedance:.4g} ohm)")
        ron = impedance.real
        c_block = -1 / (w * impedance.imag) if impedance.imag < -1e-9 * abs(impedance) else math.inf
        networks = off.real - y[("bias", off_mode)][node].real
        coff = off.imag / w - fixed
        if ron <= 0 or coff <= 0 or networks <= 0:
            raise BudgetError(f"node {NODES[node]}: Ron {ron:.4g} ohm, Coff {coff:.4g} F and bias conductance "
                              f"{networks:.4g} S must all be positive")
        r_body = (off.real - networks) / (w * coff) ** 2
        return budget.Shunt(ron=ron, coff=coff, rp=1 / networks, r_body=r_body, c_block=c_block), fixed + coff

    def arm(port, inner, off_mode, on_mode):
        far, c_port = shunt(port, off_mode, on_mode)
        near, c_inner = shunt(inner, off_mode, on_mode)
        return budget.Arm(l_near=inductance[frozenset((NODES[inner], "ant"))],
                          l_far=inductance[frozenset((NODES[port], NODES[inner]))],
                          c_inner=c_inner, c_port=c_port, near=near, far=far)

    antenna = y[("full", "tx")][0]
    return budget.Network(tx=arm(1, 3, "tx", "rx"), rx=arm(2, 4, "rx", "tx"),
                          c_ant=antenna.imag / w, r_line=1 / antenna.real, q=q)


def pi_figures(net):
    """TX and RX loss at 2.45 GHz from the Pi network's ABCD cascade, and isolation worst over the band."""
    loss = {}
    for mode in ("tx", "rx"):
        s21 = budget.abcd_to_s(budget.path_abcd(net, mode, F0))[0, 1, 0]
        loss[f"{mode}_il_db"] = -20 * math.log10(abs(s21))
    loss["iso_db"] = budget.worst_isolation(net)
    return loss
