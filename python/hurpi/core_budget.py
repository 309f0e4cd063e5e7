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


def pi_path_s21(core_y, inductors, mode, freq, q=10.0, z0=Z0):
    """Transmission of the active path as a cascade of Pi sections.

    Each core node is a shunt of its admittance to ground, the couplings
    between core nodes are left out, and the idle arm loads the antenna
    node with its port terminated in z0.
    """
    if mode not in OFF_NODES:
        raise BudgetError(f"mode {mode!r} has no active path")
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    node = ground_admittance(core_y)
    inductance = {frozenset(pair): value for pair, value in inductors.items()}

    def arm(port, inner):
        far = budget.inductor_impedance(inductance[frozenset((NODES[port], NODES[inner]))], w, q)
        near = budget.inductor_impedance(inductance[frozenset((NODES[inner], "ant"))], w, q)
        return budget.cascade(budget.shunt(node[:, port]), budget.series(far), budget.shunt(node[:, inner]),
                              budget.series(near))

    active, idle = ((1, 3), (2, 4)) if mode == "tx" else ((2, 4), (1, 3))
    idle_admittance = 1.0 / budget.input_impedance(arm(*idle), z0, side=2)
    path = budget.cascade(arm(*active), budget.shunt(node[:, 0] + idle_admittance))
    return budget.abcd_to_s(path, z0)[:, 1, 0]


def figures(runs, inductors, freq, q=10.0):
    """TX and RX loss at 2.45 GHz and isolation, worst over the band, from one run of each mode."""
    tx = switch_s(runs["tx"], inductors, freq, q)
    rx = switch_s(runs["rx"], inductors, freq, q)
    return {"tx_il_db": float(rf.at_frequency(freq, rf.insertion_loss_db(tx, 1, 2), F0)),
            "rx_il_db": float(rf.at_frequency(freq, rf.insertion_loss_db(rx, 3, 1), F0)),
            "iso_db": rf.worst_min(*rf.band(freq, rf.isolation_db(tx, 2, 3), *budget.BAND))[0]}


def pi_figures(runs, inductors, freq, q=10.0):
    """TX and RX loss at 2.45 GHz from the Pi cascade."""
    loss = {}
    for mode in ("tx", "rx"):
        s21 = pi_path_s21(runs[mode], inductors, mode, freq, q)
        loss[f"{mode}_il_db"] = -float(rf.at_frequency(freq, 20 * np.log10(np.abs(s21)), F0))
    return loss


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
    on shunts' channels shorted), bias (the bias networks opened at RF),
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
        "bias_networks": figures(runs["bias"], inductors, freq, q),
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
