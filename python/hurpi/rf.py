import numpy as np


class RfError(ValueError):
    pass


def element(matrix, to_port, from_port):
    """S[to, from] over frequency, with ports counted from 1 as in S21."""
    matrix = np.asarray(matrix)
    ports = matrix.shape[-1]
    for port in (to_port, from_port):
        if not (isinstance(port, (int, np.integer)) and 1 <= port <= ports):
            raise RfError(f"port {port!r} is not one of 1..{ports}")
    return matrix[..., to_port - 1, from_port - 1]


def magnitude_db(values):
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise RfError("S parameter is zero or not finite, so its dB value is meaningless")
    return 20.0 * np.log10(magnitude)


def insertion_loss_db(matrix, out_port, in_port):
    """Loss from in_port to out_port, -20 lg |S[out, in]|, positive for a loss."""
    return -magnitude_db(element(matrix, out_port, in_port))


def return_loss_db(matrix, port):
    """20 lg |S[port, port]|, so a good match is a large negative number."""
    return magnitude_db(element(matrix, port, port))


def isolation_db(matrix, from_port, to_port):
    """-20 lg |S[to, from]|, positive for isolation."""
    return -magnitude_db(element(matrix, to_port, from_port))


def check_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape[:1] != freq.shape:
        raise RfError(f"{values.shape[:1]} values against {freq.shape} frequencies")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise RfError("frequencies must be at least two and increasing")
    return freq, values


def at_frequency(freq, values, target):
    """Linear interpolation of values at target.

    The interpolation is on the values as given, so pass dB values to
    interpolate in dB, or complex S to interpolate real and imaginary parts.
    """
    freq, values = check_sweep(freq, values)
    if not freq[0] <= target <= freq[-1]:
        raise RfError(f"{target:.6g} Hz lies outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    if np.iscomplexobj(values):
        return np.interp(target, freq, values.real) + 1j * np.interp(target, freq, values.imag)
    return float(np.interp(target, freq, values))


def band(freq, values, low, high):
    """Samples within [low, high], with both edges added by interpolation."""
    freq, values = check_sweep(freq, values)
    if not low < high:
        raise RfError(f"band {low:.6g} to {high:.6g} Hz is empty")
    if low < freq[0] or high > freq[-1]:
        raise RfError(f"band {low:.6g} to {high:.6g} Hz is not inside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    picked = np.concatenate(([at_frequency(freq, values, low)], values[inside], [at_frequency(freq, values, high)]))
    return points, picked


def worst_max(freq, values):
    """Largest value and its frequency, as (value, freq)."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.shape != freq.shape or not np.all(np.isfinite(values)):
        raise RfError("worst-case pick needs finite values, one per frequency")
    index = int(np.argmax(values))
    return float(values[index]), float(freq[index])


def worst_min(freq, values):
    """Smallest value and its frequency, as (value, freq)."""
    value, at = worst_max(freq, -np.asarray(values, dtype=float))
    return -value, at
