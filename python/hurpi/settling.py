import numpy as np


class SettlingError(ValueError):
    pass


class NotSettled(SettlingError):
    pass


MIN_SAMPLES_PER_PERIOD = 6


def envelope(t, v, freq, start=None, stop=None):
    """Amplitude of the tone at freq, one value a period.

    Each period from start gets its own least-squares fit of offset, cosine
    and sine, so a drifting DC level during a mode change does not read as
    amplitude. Returns (centres, amplitude).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise SettlingError("time and voltage must be 1-d records of the same length")
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    period = 1.0 / freq
    periods = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if periods < 1 or start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise SettlingError(f"window {start:.6g} to {stop:.6g} s holds no whole period of the record")

    edges = start + period * np.arange(periods + 1)
    first, last = np.searchsorted(t, edges[0]), np.searchsorted(t, edges[-1])
    t, v = t[first:last], v[first:last]
    bins = np.searchsorted(edges, t, side="right") - 1
    counts = np.bincount(bins, minlength=periods)
    if np.min(counts) < MIN_SAMPLES_PER_PERIOD:
        worst = int(np.argmin(counts))
        raise SettlingError(f"period at {edges[worst]:.6g} s has {counts[worst]} samples, "
                            f"at least {MIN_SAMPLES_PER_PERIOD} are needed (set a smaller maximum step)")

    phase = 2 * np.pi * freq * t
    cos, sin = np.cos(phase), np.sin(phase)
    terms = (np.ones_like(t), cos, sin)
    normal = np.empty((periods, 3, 3))
    right = np.empty((periods, 3))
    for row in range(3):
        right[:, row] = np.bincount(bins, terms[row] * v, minlength=periods)
        for column in range(row, 3):
            normal[:, row, column] = normal[:, column, row] = np.bincount(bins, terms[row] * terms[column],
                                                                          minlength=periods)
    solution = np.linalg.solve(normal, right[..., None])[..., 0]
    return edges[:-1] + period / 2, np.hypot(solution[:, 1], solution[:, 2])


def loss_db(amplitude, reference=1.0):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise SettlingError("envelope is zero, so its loss in dB is undefined")
    return -20.0 * np.log10(amplitude / reference)


def settled_level(t, value_db, window, max_drift_db=0.05):
    """Mean of value_db over the last window seconds.

    NotSettled is raised when the two halves of the window differ by more
    than max_drift_db, because a slow drift would otherwise read as settled
    against its own end.
    """
    t = np.asarray(t, dtype=float)
    value = np.asarray(value_db, dtype=float)
    late = t >= t[-1] - window
    middle = t[-1] - window / 2
    first, second = value[late & (t < middle)], value[t >= middle]
    if first.size < 2 or second.size < 2:
        raise NotSettled(f"settled window of {window * 1e9:.1f} ns holds too few samples")
    drift = float(np.mean(second) - np.mean(first))
    if abs(drift) > max_drift_db:
        raise NotSettled(f"still drifting by {drift:+.3f} dB across the last {window * 1e9:.1f} ns")
    return float(np.mean(value[late]))


def settling_time(t, value_db, settled_db, tol_db=0.5, t_edge=0.0, min_hold=0.0):
    """Time from t_edge until value_db stays within tol_db of settled_db.

    The instant is interpolated linearly where the last excursion re-enters
    the band. NotSettled is raised when the last sample lies outside the
    band, or when less than min_hold of record follows the settling instant.
    """
    t = np.asarray(t, dtype=float)
    value = np.asarray(value_db, dtype=float)
    if t.shape != value.shape or t.ndim != 1:
        raise SettlingError("time and value differ in shape")
    after = t >= t_edge
    if np.count_nonzero(after) < 2:
        raise NotSettled(f"fewer than two samples after the edge at {t_edge:.6g} s")
    t, value = t[after], value[after]
    deviation = np.abs(value - settled_db)
    outside = deviation > tol_db
    if outside[-1]:
        raise NotSettled(f"last sample at {t[-1]:.6g} s is {deviation[-1]:.3f} dB from the settled level")

    if not np.any(outside):
        settled_at = t[0]
    else:
        index = int(np.nonzero(outside)[0][-1])
        fraction = (deviation[index] - tol_db) / (deviation[index] - deviation[index + 1])
        settled_at = t[index] + fraction * (t[index + 1] - t[index])
    if t[-1] - settled_at < min_hold:
        raise NotSettled(f"only {(t[-1] - settled_at) * 1e9:.1f} ns of record after settling, "
                         f"{min_hold * 1e9:.1f} ns are needed")
    return float(settled_at - t_edge)
