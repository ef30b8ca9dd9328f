import math

import numpy as np

# simulated switch shares carry leakage and solver noise just outside 0..1
SHARE_SLACK = 1e-6


# input checks

def _vector(name, values, allow_complex=False, min_size=1):
    try:
        array = np.asarray(values)
        if np.iscomplexobj(array):
            if not allow_complex:
                raise ValueError(f"{name} must be real")
            array = array.astype(complex)
        else:
            array = array.astype(float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < min_size:
        raise ValueError(f"{name} needs at least {min_size} value(s), got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _same_length(**arrays):
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"length mismatch: {sizes}")


def _frequency(freq):
    freq = _vector("freq", freq, min_size=2)
    if np.any(freq <= 0):
        raise ValueError("freq must be positive")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be strictly increasing")
    return freq


def _time(t, min_size=2):
    t = _vector("t", t, min_size=min_size)
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if t[-1] <= t[0]:
        raise ValueError("t must span a nonzero interval")
    return t


def _first_crossing_index(y, level, direction):
    below = y[:-1] < level
    above = y[:-1] > level
    rises = below & (y[1:] >= level)
    falls = above & (y[1:] <= level)
    if direction > 0:
        hits = rises
    elif direction < 0:
        hits = falls
    else:
        hits = rises | falls
    index = np.flatnonzero(hits)
    return index + 1


def _interpolate(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


# loop gain

def unity_gain(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain T(f)."""
    freq = _frequency(freq)
    loop = _vector("loop", loop, allow_complex=True, min_size=2)
    _same_length(freq=freq, loop=loop)

    # a real array has lost its phase, so the margin would be a silent 0 or 180
    if not np.iscomplexobj(np.asarray(loop)):
        raise ValueError("loop must be complex")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError(f"|T| at the lowest frequency is {magnitude[0]:g}, not above 1")
    if loop[0].real <= 0:
        raise ValueError("T is not positive at the lowest frequency")
    if np.any(magnitude == 0):
        raise ValueError("|T| is zero at some frequency")

    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ValueError("|T| never falls below 1")
    k = below[0]

    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    log_crossing = _interpolate(
        log_freq[k - 1], log_freq[k], log_magnitude[k - 1], log_magnitude[k], 0.0
    )

    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_crossing = np.interp(log_crossing, log_freq[k - 1:k + 1], phase[k - 1:k + 1])
    return float(10 ** log_crossing), float(180.0 + phase_crossing)


def dc_gain_db(loop):
    """Gain in dB at the lowest-frequency point."""
    loop = _vector("loop", loop, allow_complex=True)
    magnitude = abs(loop[0])
    if magnitude == 0:
        raise ValueError("loop is zero at the lowest frequency")
    return float(20 * np.log10(magnitude))


def pole_frequency(freq, h):
    """Frequency where |h| first drops 3 dB below its lowest-frequency value."""
    freq = _frequency(freq)
    h = _vector("h", h, allow_complex=True, min_size=2)
    _same_length(freq=freq, h=h)

    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise ValueError("h is zero at the lowest frequency")

    # use half power, the exact corner of a single pole, rather than 10**(-3/20)
    target = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude <= target)
    if below.size == 0:
        raise ValueError("|h| never falls 3 dB below its low-frequency value")
    k = below[0]
    if magnitude[k] == 0:
        raise ValueError(f"|h| drops to zero at {freq[k]:g} Hz, no log interpolation possible")

    # logs of the bracketing pair only: a zero of |h| further up is no concern here
    log_pole = _interpolate(
        math.log10(freq[k - 1]), math.log10(freq[k]),
        math.log10(magnitude[k - 1]), math.log10(magnitude[k]), math.log10(target),
    )
    return float(10 ** log_pole)


# sets of figures

def ratio_max_min(values):
    """Largest over smallest of a set of positive figures."""
    values = _vector("values", values, min_size=2)
    if np.any(values <= 0):
        raise ValueError("values must all be positive")
    return float(values.max() / values.min())


def worst(values, kind):
    """Largest ('max') or smallest ('min') of a set of figures."""
    values = _vector("values", values)
    if kind == "max":
        return float(values.max())
    if kind == "min":
        return float(values.min())
    raise ValueError(f"kind must be 'max' or 'min', got {kind!r}")


def sigma(values):
    """Sample standard deviation."""
    values = _vector("values", values, min_size=2)
    return float(np.std(values, ddof=1))


# waveforms

def window_max_abs_error(x, y, ref, lo, hi):
    """Largest |y - ref| over the samples with x in [lo, hi]."""
    x = _vector("x", x)
    y = _vector("y", y)
    ref = _vector("ref", ref)
    _same_length(x=x, y=y, ref=ref)
    lo = _scalar("lo", lo)
    hi = _scalar("hi", hi)
    if lo > hi:
        raise ValueError(f"window [{lo:g}, {hi:g}] is reversed")

    inside = (x >= lo) & (x <= hi)
    if not np.any(inside):
        raise ValueError(f"no sample with x in [{lo:g}, {hi:g}]")
    return float(np.max(np.abs(y[inside] - ref[inside])))


def settle_time(t, y, ref, tol, t_start):
    """Time from t_start until |y - ref| stays within tol."""
    t = _time(t)
    y = _vector("y", y)
    _same_length(t=t, y=y)
    if np.ndim(ref) == 0:
        ref = np.full(t.size, _scalar("ref", ref))
    else:
        ref = _vector("ref", ref)
        _same_length(t=t, ref=ref)
    tol = _scalar("tol", tol)
    if tol <= 0:
        raise ValueError("tol must be positive")
    t_start = _scalar("t_start", t_start)
    if not t[0] <= t_start <= t[-1]:
        raise ValueError(f"t_start {t_start:g} outside [{t[0]:g}, {t[-1]:g}]")

    error = np.abs(y - ref)
    if error[-1] > tol:
        raise ValueError("never settled: last sample is outside the tolerance")
    after = np.flatnonzero(t >= t_start)
    outside = after[error[after] > tol]
    if outside.size == 0:
        return 0.0

    # settle where the error passes into the band after its last excursion
    j = outside[-1]
    t_settle = _interpolate(t[j], t[j + 1], error[j], error[j + 1], tol)
    return float(t_settle - t_start)


def first_crossing(t, y, level, rising=True):
    """Interpolated time at which y first crosses level in one direction."""
    t = _time(t)
    y = _vector("y", y)
    _same_length(t=t, y=y)
    level = _scalar("level", level)

    index = _first_crossing_index(y, level, 1 if rising else -1)
    if index.size == 0:
        edge = "rising" if rising else "falling"
        raise ValueError(f"no {edge} crossing of {level:g}")
    k = index[0]
    return float(_interpolate(t[k - 1], t[k], y[k - 1], y[k], level))


def value_at(t, y, t0):
    """y interpolated at t0."""
    t = _time(t)
    y = _vector("y", y)
    _same_length(t=t, y=y)
    t0 = _scalar("t0", t0)
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"t0 {t0:g} outside [{t[0]:g}, {t[-1]:g}]")
    return float(np.interp(t0, t, y))


def mean_over(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1]."""
    t = _time(t)
    y = _vector("y", y)
    _same_length(t=t, y=y)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 <= t0:
        raise ValueError(f"window [{t0:g}, {t1:g}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] outside [{t[0]:g}, {t[-1]:g}]")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(values, times) / (t1 - t0))


# input-stage switch

def transition_point(x, i, level):
    """Swept value x at which a monotonic current i crosses level."""
    x = _vector("x", x, min_size=2)
    i = _vector("i", i, min_size=2)
    _same_length(x=x, i=i)
    level = _scalar("level", level)
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("x must be strictly monotonic")

    index = _first_crossing_index(i, level, 0)
    if index.size == 0:
        raise ValueError(f"i never crosses {level:g}")
    if index.size > 1:
        raise ValueError(f"i crosses {level:g} {index.size} times, not monotonic")
    k = index[0]
    return float(_interpolate(x[k - 1], x[k], i[k - 1], i[k], level))


def switch_state(iswn, iswp):
    """Largest over a set of points of the smaller of the two switch currents."""
    iswn = _vector("iswn", iswn)
    iswp = _vector("iswp", iswp)
    _same_length(iswn=iswn, iswp=iswp)
    return float(np.max(np.minimum(np.abs(iswn), np.abs(iswp))))


def loop_product_max(f_share, g_share, gain=9.0):
    """Largest gain * f * g over a sweep of two switch shares."""
    f_share = _vector("f_share", f_share)
    g_share = _vector("g_share", g_share)
    _same_length(f_share=f_share, g_share=g_share)
    gain = _scalar("gain", gain)
    if gain <= 0:
        raise ValueError("gain must be positive")
    for name, share in (("f_share", f_share), ("g_share", g_share)):
        if np.any(share < -SHARE_SLACK) or np.any(share > 1 + SHARE_SLACK):
            raise ValueError(f"{name} must lie in 0..1")
    return float(np.max(gain * f_share * g_share))


# datasheet figures

def slew_rate(t, y, start, stop, low, high):
    """Size of the slope between the 20 % and 80 % points of a step from low to high, after start."""
    t = _time(t)
    y = _vector("y", y)
    _same_length(t=t, y=y)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    low = _scalar("low", low)
    high = _scalar("high", high)
    if stop <= start:
        raise ValueError(f"window [{start:g}, {stop:g}] is empty")
    if low == high:
        raise ValueError("step has no height")

    inside = (t >= start) & (t <= stop)
    rising = high > low
    first = first_crossing(t[inside], y[inside], low + 0.2 * (high - low), rising)
    last = first_crossing(t[inside], y[inside], low + 0.8 * (high - low), rising)
    if last <= first:
        raise ValueError("80 % point is not after the 20 % point")
    return float(0.6 * abs(high - low) / (last - first))


def density_at(freq, density, f0):
    """Spectral density interpolated at f0 on a logarithmic frequency axis."""
    freq = _frequency(freq)
    density = _vector("density", density, min_size=2)
    _same_length(freq=freq, density=density)
    f0 = _scalar("f0", f0)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"f0 {f0:g} outside [{freq[0]:g}, {freq[-1]:g}]")
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    return float(np.interp(math.log10(f0), np.log10(freq), density))


def gain_range(x, y, share, centre):
    """Lowest and highest y over the run of samples about x = centre where dy/dx keeps share of its value there."""
    x = _vector("x", x, min_size=3)
    y = _vector("y", y, min_size=3)
    _same_length(x=x, y=y)
    share = _scalar("share", share)
    centre = _scalar("centre", centre)
    if not 0 < share < 1:
        raise ValueError("share must lie between 0 and 1")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must be strictly increasing")
    if not x[0] <= centre <= x[-1]:
        raise ValueError(f"centre {centre:g} outside [{x[0]:g}, {x[-1]:g}]")

    slope = np.gradient(y, x)
    k = int(np.argmin(np.abs(x - centre)))
    if slope[k] == 0:
        raise ValueError(f"no gain at x = {x[k]:g}")

    # a slope of the other sign counts as lost gain
    good = slope / slope[k] >= share
    first = k
    while first > 0 and good[first - 1]:
        first -= 1
    last = k
    while last < x.size - 1 and good[last + 1]:
        last += 1
    run = y[first:last + 1]
    return float(run.min()), float(run.max())
