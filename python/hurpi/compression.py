import numpy as np


class CompressionError(ValueError):
    pass


class NotCompressed(CompressionError):
    pass


MIN_SAMPLES_PER_PERIOD = 8


def fundamental(t, v, freq, start, stop):
    """Complex amplitude P of the tone at freq in v over [start, stop], with v = Re(P exp(j 2 pi freq t)).

    A least-squares fit of offset, cosine and sine is used because ngspice
    steps are not uniform. The window is cut to a whole number of periods
    from its start.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise CompressionError("time and voltage differ in shape")
    period = 1.0 / freq
    periods = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if periods < 1:
        raise CompressionError(f"window {start:.6g} to {stop:.6g} s is shorter than one period")
    if start < t[0] or start + periods * period > t[-1] * (1 + 1e-12):
        raise CompressionError(f"window {start:.6g} to {stop:.6g} s is not inside the record {t[0]:.6g} to {t[-1]:.6g} s")

    inside = (t >= start) & (t < start + periods * period)
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_PERIOD * periods:
        raise CompressionError(f"{np.count_nonzero(inside)} samples over {periods} periods, "
                               f"at least {MIN_SAMPLES_PER_PERIOD} a period are needed (set a smaller maximum step)")
    phase = 2 * np.pi * freq * t[inside]
    basis = np.column_stack((np.ones_like(phase), np.cos(phase), np.sin(phase)))
    solution, *_ = np.linalg.lstsq(basis, v[inside], rcond=None)
    return complex(solution[1], -solution[2])


def fundamental_amplitude(t, v, freq, start, stop):
    """Peak amplitude of the tone at freq in v over [start, stop], as fundamental gives it."""
    return abs(fundamental(t, v, freq, start, stop))


def dbm(v_peak, r=50.0):
    v_peak = np.asarray(v_peak, dtype=float)
    if np.any(v_peak <= 0):
        raise CompressionError("amplitude is zero or negative, so its power in dBm is undefined")
    return 10.0 * np.log10(v_peak ** 2 / (2.0 * r) / 1e-3)


def input_p1db(pin_dbm, pout_dbm, small_signal_points=3):
    """Input power where the gain first falls 1 dB below its small-signal value.

    The small-signal gain is the mean gain of the lowest small_signal_points
    input powers. The crossing is interpolated linearly in input power
    between the two steps around it. NotCompressed is raised when the gain
    never falls 1 dB within the sweep.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1:
        raise CompressionError("input and output power records differ in shape")
    if not np.all(np.isfinite(pin)) or not np.all(np.isfinite(pout)):
        raise CompressionError("power record holds nan or inf")
    if len(pin) < small_signal_points + 1:
        raise CompressionError(f"{len(pin)} power steps, at least {small_signal_points + 1} are needed")
    if np.any(np.diff(pin) <= 0):
        raise CompressionError("input power steps must increase")

    gain = pout - pin
    small_signal = float(np.mean(gain[:small_signal_points]))
    drop = small_signal - gain
    below = np.nonzero(drop >= 1.0)[0]
    if below.size == 0:
        raise NotCompressed(f"gain falls at most {np.max(drop):.3f} dB up to {pin[-1]:.3f} dBm, never 1 dB")
    index = int(below[0])
    if index == 0:
        raise CompressionError("gain is already 1 dB down at the lowest step")
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))
