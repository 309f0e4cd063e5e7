import numpy as np

from . import compression, wrdata

RATING_V = 1.98


class RatingError(ValueError):
    pass


def step_peaks(path, step, settle, start=0.0, freq=2.45e9, source_ohms=50.0, window=0.5):
    """Input power and the largest device voltages of each power step of a swept-power record.

    The record is ngspice wrdata of three vectors, in this order: the
    open-circuit voltage of the 50 ohm source, the largest gate-to-channel
    voltage of any device and the largest drain-to-source voltage of any
    device, for example `wrdata p1db_devices.txt v(pa) device_vgc device_vds`.
    Each step lasts step seconds from start. Input power is the available
    power of the source over the last window fraction of the step, as the
    compression figure takes it, and the peaks are taken from settle seconds
    into the step to its end, as the bench's own peak figures are.

    Returns (pin_dbm, peak_vgc, peak_vds) as arrays, one value a step.
    """
    time, vectors, _ = wrdata.read_wrdata(path)
    if len(vectors) != 3:
        raise RatingError(f"{path}: {len(vectors)} vectors, the ratings need the source, vgc and vds")
    if step <= 0 or not 0 <= settle < step or not 0 < window <= 1:
        raise RatingError("step must be positive, settle shorter than a step and window in (0, 1]")
    source, vgc, vds = vectors
    steps = int(np.floor((time[-1] - start) / step * (1 + 1e-9)))
    if steps < 2:
        raise RatingError(f"{path}: record holds {steps} steps of {step:.4g} s, at least 2 are needed")

    pin, peak_vgc, peak_vds = [], [], []
    for index in range(steps):
        begin = start + index * step
        stop = begin + step
        incident = compression.fundamental_amplitude(time, source, freq, stop - window * step, stop) / 2.0
        pin.append(float(compression.dbm(incident, source_ohms)))
        inside = (time >= begin + settle) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise RatingError(f"{path}: step {index + 1} holds no samples after {settle * 1e9:.1f} ns")
        peak_vgc.append(float(np.max(vgc[inside])))
        peak_vds.append(float(np.max(vds[inside])))
    return np.array(pin), np.array(peak_vgc), np.array(peak_vds)


def crossing_dbm(pin_dbm, peak_v, rating=RATING_V):
    """Input power at which the peak voltage first reaches rating, or None when it never does.

    Between the two steps around the crossing the peak is interpolated
    linearly in the incident amplitude, because a device's swing follows the
    amplitude on top of its bias.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    peak = np.asarray(peak_v, dtype=float)
    if pin.shape != peak.shape or pin.ndim != 1 or len(pin) < 2:
        raise RatingError("input power and peak voltage must be records of the same length, at least 2")
    if not np.all(np.isfinite(pin)) or not np.all(np.isfinite(peak)):
        raise RatingError("power or peak record holds nan or inf")
    if np.any(np.diff(pin) <= 0):
        raise RatingError("input power steps must increase")

    reached = np.nonzero(peak >= rating)[0]
    if reached.size == 0:
        return None
    index = int(reached[0])
    if index == 0:
        raise RatingError(f"peak of {peak[0]:.3f} V already reaches {rating} V at the lowest step, {pin[0]:.2f} dBm")
    amplitude = 10.0 ** (pin / 20.0)
    fraction = (rating - peak[index - 1]) / (peak[index] - peak[index - 1])
    crossing = amplitude[index - 1] + fraction * (amplitude[index] - amplitude[index - 1])
    return float(20.0 * np.log10(crossing))
