import dataclasses
import math

import numpy as np

from .compression import fundamental

F0 = 2.45e9
WIDTH_RATIO = 0.1
FLOOR_RATIO = 0.02
PHASES = 4096


class FitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Element:
    """One hurpi_shunt element: on resistance and capacitance, off capacitance and parallel resistance.

    con_fitted is the on capacitance as fitted, before it is held at 0 or above.
    """

    ron: float
    con: float
    coff: float
    rp: float
    con_fitted: float = 0.0


@dataclasses.dataclass(frozen=True)
class Knee:
    """Swing where the off element starts to conduct, and the width of that onset, in volts.

    bound is set when no drive level showed conduction above the floor, so
    that vknee is only a lower bound.
    """

    vknee: float
    vwidth: float
    bound: bool


def finite(*values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=complex))):
            raise FitError(f"{value} is not a finite number")


def element_admittance(node, fixed, units, series=0j):
    """Admittance of one element at a node.

    node is the node's admittance, fixed that of the parts the model holds
    there itself (MIMs, line resistor). The rest is shared equally by units
    elements, and series is an impedance in line with each element (its DC
    blocks), which is taken off.
    """
    finite(node, fixed, series)
    if units < 1 or int(units) != units:
        raise FitError(f"{units} units at a node")
    rest = (complex(node) - complex(fixed)) / units
    if rest == 0:
        raise FitError("the node holds nothing beside its fixed parts")
    if series == 0:
        return rest
    impedance = 1 / rest - complex(series)
    if impedance == 0:
        raise FitError("the series impedance takes up the whole unit")
    return 1 / impedance


def parallel(admittance, freq=F0):
    """Parallel resistance and capacitance of an admittance at freq."""
    finite(admittance)
    if admittance.real <= 0:
        raise FitError(f"admittance {admittance:.4g} S has no positive conductance")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * freq)


def fit_element(on, off, fixed, units, series=0j, freq=F0):
    """Element from the node's admittance with its shunts on and off.

    A negative on capacitance gives a parallel G and C a pole in the right
    half plane, and a transient of the model then stops, so con is held at
    0 or above. The TX units read a few pF negative behind their blocks,
    which is a fraction of an ohm of series reactance.
    """
    ron, con = parallel(element_admittance(on, fixed, units, series), freq)
    rp, coff = parallel(element_admittance(off, fixed, units, series), freq)
    if coff <= 0:
        raise FitError(f"off capacitance {coff:.4g} F is not positive")
    if rp <= ron:
        raise FitError(f"off resistance {rp:.4g} ohm is not above the on resistance {ron:.4g} ohm")
    return Element(ron, max(con, 0.0), coff, rp, con_fitted=con)


def worst(elements, prefix):
    """Highest on resistance and lowest off resistance of the elements whose names start with prefix."""
    chosen = [element for name, element in elements.items() if name.startswith(prefix)]
    if not chosen:
        raise FitError(f"no element named {prefix}...")
    finite(*(value for element in chosen for value in (element.ron, element.rp)))
    return max(element.ron for element in chosen), min(element.rp for element in chosen)


def onset(swing, vknee, vwidth):
    """Share of the on conductance that the element adds at this swing, as in hurpi_shunt.va."""
    return 0.5 * (1 + np.tanh((np.abs(swing) - vknee) / vwidth))


def log_conduction(amplitude, vknee, vwidth, gon):
    """Natural log of the in-phase conductance that the onset term adds at a sine of this amplitude.

    The current gon * onset(v) * v has a fundamental whose in-phase part
    over the amplitude is 2 gon mean(onset sin^2). It is summed in logs,
    because far below the knee the onset underflows.
    """
    phase = (np.arange(PHASES) + 0.5) * 2 * math.pi / PHASES
    sine = np.sin(phase)
    # log of onset(x) = 1 / (1 + exp(-2x)), with x below
    x = (np.abs(amplitude * sine) - vknee) / vwidth
    terms = -np.logaddexp(0, -2 * x) + np.log(np.maximum(sine ** 2, 1e-300))
    return math.log(2 * gon / PHASES) + float(np.logaddexp.reduce(terms))


def fit_knee(levels, conductances, gon, transfer=1.0, width_ratio=WIDTH_RATIO, floor_ratio=FLOOR_RATIO):
    """Knee of the onset term from the in-phase conductance of a node at rising drive levels.

    levels are the drive amplitudes at the node, the first one small, and
    conductances the in-phase conductance measured at each. The excess over
    the first is what the onset term must add. transfer is the element's
    share of the node swing (less than 1 behind DC blocks), so the element
    sees transfer times the level and the node sees transfer squared times
    its conductance. The width is width_ratio times the knee, and the knee is
    fitted in logs to the levels whose excess exceeds floor_ratio of the
    first conductance. Where none does, the knee is set so that the top
    level reaches the floor, a lower bound.
    """
    levels = np.asarray(levels, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    finite(levels, conductances, gon, transfer)
    if levels.ndim != 1 or levels.shape != conductances.shape or len(levels) < 2:
        raise FitError("the knee needs a small level and at least one more, with one conductance each")
    if np.any(np.diff(levels) <= 0) or levels[0] <= 0:
        raise FitError("drive levels must be positive and rise")
    if conductances[0] <= 0 or gon <= conductances[0] or not 0 < transfer <= 1:
        raise FitError("the small-level conductance, the on conductance and the transfer are out of order")

    floor = floor_ratio * conductances[0]
    excess = conductances[1:] - conductances[0]
    above = excess > floor
    bound = not np.any(above)
    targets = [(levels[-1], floor)] if bound else list(zip(levels[1:][above], excess[above]))

    def error(vknee):
        vwidth = width_ratio * vknee
        return sum((log_conduction(transfer * level, vknee, vwidth, gon) + 2 * math.log(transfer)
                    - math.log(value)) ** 2 for level, value in targets)

    # golden section over knees from a tenth of the top level to four times it
    low, high = 0.1 * levels[-1], 4 * levels[-1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(120):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if error(first) < error(second):
            high = second
        else:
            low = first
    vknee = (low + high) / 2
    if not 0.11 * levels[-1] < vknee < 3.9 * levels[-1]:
        raise FitError(f"knee {vknee:.4g} V lies at the edge of its search range")
    return Knee(vknee, width_ratio * vknee, bool(bound))


def in_phase_conductance(time, voltage, current, freq, start, stop):
    """Re(I/V) of the fundamental over whole periods of [start, stop]."""
    phasor = fundamental(time, voltage, freq, start, stop)
    if abs(phasor) == 0:
        raise FitError(f"no drive between {start:.4g} and {stop:.4g} s")
    return (fundamental(time, current, freq, start, stop) / phasor).real, abs(phasor)
