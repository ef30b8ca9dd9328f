import math

import numpy as np
import pytest

from kunra import measure as m

NAN = float("nan")
F = np.logspace(0, 9, 181)  # 20 points a decade


def poles_loop(fc, *poles):
    """T(f) with the given real poles, its DC gain set so that |T(fc)| = 1."""
    a0 = math.prod(math.hypot(1, fc / p) for p in poles)
    loop = a0 * np.ones(F.size, dtype=complex)
    for p in poles:
        loop /= 1 + 1j * F / p
    margin = 180 - sum(math.degrees(math.atan(fc / p)) for p in poles)
    return loop, a0, margin


# loop gain

def test_unity_gain_two_pole():
    loop, _, margin = poles_loop(5e6, 1e3, 1e7)
    assert margin == pytest.approx(63.45, abs=0.01)
    fc, pm = m.unity_gain(F, loop)
    assert fc == pytest.approx(5e6, rel=0.01)
    assert pm == pytest.approx(margin, rel=0.01)


def test_unity_gain_negative_margin():
    loop, _, margin = poles_loop(5e6, 1e3, 1e7, 2e6)
    assert margin == pytest.approx(-4.75, abs=0.01)
    fc, pm = m.unity_gain(F, loop)
    assert fc == pytest.approx(5e6, rel=0.01)
    assert pm == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize(
    "freq, loop",
    [
        ([], []),
        (F, np.abs(poles_loop(5e6, 1e3, 1e7)[0])),  # real: phase lost
        (F[:-1], poles_loop(5e6, 1e3, 1e7)[0]),
        (np.where(F == F[5], NAN, F), poles_loop(5e6, 1e3, 1e7)[0]),
        (F, np.where(F == F[5], NAN, poles_loop(5e6, 1e3, 1e7)[0])),
        (F[::-1], poles_loop(5e6, 1e3, 1e7)[0]),  # decreasing frequency
        (F, -poles_loop(5e6, 1e3, 1e7)[0]),  # T negative at DC
        (F, 0.5 * np.ones(F.size, dtype=complex)),  # never above 1
        (F, 10 * np.ones(F.size, dtype=complex)),  # never below 1
    ],
    ids=["empty", "real", "length", "nan-freq", "nan-loop", "decreasing", "sign", "low", "flat"],
)
def test_unity_gain_bad_input(freq, loop):
    with pytest.raises(ValueError):
        m.unity_gain(freq, loop)


def test_dc_gain_db_uses_lowest_frequency():
    loop, a0, _ = poles_loop(5e6, 1e3, 1e7)
    assert m.dc_gain_db(loop) == pytest.approx(20 * math.log10(a0), rel=1e-4)
    assert m.dc_gain_db([-1000j, 10]) == pytest.approx(60.0)
    assert m.dc_gain_db([10, -1000j]) == pytest.approx(20.0)


@pytest.mark.parametrize("loop", [[], [NAN, 1.0], [0.0, 1.0], [[1.0, 2.0]], ["x"]])
def test_dc_gain_db_bad_input(loop):
    with pytest.raises(ValueError):
        m.dc_gain_db(loop)


@pytest.mark.filterwarnings("error")
def test_pole_frequency_first_order():
    h = 3 / (1 + 1j * F / 2e4)
    assert m.pole_frequency(F, h) == pytest.approx(2e4, rel=0.01)
    # magnitude only is enough, and a zero well above the pole does no harm
    notched = np.abs(h) * (F < 1e6)
    assert m.pole_frequency(F, notched) == pytest.approx(2e4, rel=0.01)


def test_pole_frequency_picks_first_drop():
    h = 1 / ((1 + 1j * F / 1e3) * (1 + 1j * F / 1e6))
    assert m.pole_frequency(F, h) == pytest.approx(1e3, rel=0.01)


@pytest.mark.parametrize(
    "freq, h",
    [
        ([], []),
        (F[:-1], np.ones(F.size)),
        (F, np.where(F == F[3], NAN, 1.0)),
        (F, np.ones(F.size)),  # never drops
        (F, np.zeros(F.size)),
        ([1.0, 2.0, 3.0], [1.0, 0.9, 0.0]),  # straight to zero
        ([1.0, -2.0], [1.0, 0.1]),
    ],
    ids=["empty", "length", "nan", "flat", "zero", "to-zero", "negative-freq"],
)
def test_pole_frequency_bad_input(freq, h):
    with pytest.raises(ValueError):
        m.pole_frequency(freq, h)


# sets of figures

def test_ratio_max_min_both_orders():
    assert m.ratio_max_min([2.0, 8.0, 4.0]) == pytest.approx(4.0)
    assert m.ratio_max_min([8.0, 2.0, 4.0]) == pytest.approx(4.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, NAN], [1.0, 0.0], [2.0, -1.0], [1j, 2j]])
def test_ratio_max_min_bad_input(values):
    with pytest.raises(ValueError):
        m.ratio_max_min(values)


def test_worst_both_orders():
    assert m.worst([1.0, -3.0, 2.0], "max") == 2.0
    assert m.worst([2.0, -3.0, 1.0], "max") == 2.0
    assert m.worst([1.0, -3.0, 2.0], "min") == -3.0
    assert m.worst([-3.0, 1.0, 2.0], "min") == -3.0


@pytest.mark.parametrize("values, kind", [([], "max"), ([1.0, NAN], "min"), ([1.0, 2.0], "abs")])
def test_worst_bad_input(values, kind):
    with pytest.raises(ValueError):
        m.worst(values, kind)


def test_sigma_is_sample_deviation():
    assert m.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert m.sigma([5.0, 5.0]) == 0.0


@pytest.mark.parametrize("values", [[], [1.0], [1.0, NAN]])
def test_sigma_bad_input(values):
    with pytest.raises(ValueError):
        m.sigma(values)


# waveforms

T = np.linspace(0.0, 10e-6, 1001)


def test_window_max_abs_error_ramp():
    ref = np.linspace(0.0, 1.0, T.size)
    y = 1.02 * ref - 0.01  # error -0.01 at the start, +0.01 at the end
    assert m.window_max_abs_error(T, y, ref, 0.0, 10e-6) == pytest.approx(0.01)
    # only the samples inside the window count
    assert m.window_max_abs_error(T, y, ref, 2e-6, 5e-6) == pytest.approx(0.006)
    assert m.window_max_abs_error(T, y, ref, 5e-6, 6e-6) == pytest.approx(0.002)
    assert m.window_max_abs_error(T, y, ref, 0.0, 2e-6) == pytest.approx(0.01)


def test_window_max_abs_error_both_orders():
    x = [0.0, 1.0, 2.0, 3.0]
    ref = [0.0, 0.0, 0.0, 0.0]
    assert m.window_max_abs_error(x, [0.1, -0.4, 0.2, 9.0], ref, 0.0, 2.0) == pytest.approx(0.4)
    assert m.window_max_abs_error(x, [0.2, 0.1, -0.4, 9.0], ref, 0.0, 2.0) == pytest.approx(0.4)


@pytest.mark.parametrize(
    "x, y, ref, lo, hi",
    [
        ([], [], [], 0.0, 1.0),
        ([0.0, 1.0], [0.0, 1.0], [0.0], 0.0, 1.0),
        ([0.0, 1.0], [0.0, NAN], [0.0, 1.0], 0.0, 1.0),
        ([0.0, 1.0], [0.0, 1.0], [0.0, 1.0], 1.0, 0.0),
        ([0.0, 1.0], [0.0, 1.0], [0.0, 1.0], 2.0, 3.0),
        ([0.0, 1.0], [0.0, 1.0], [0.0, 1.0], NAN, 1.0),
    ],
    ids=["empty", "length", "nan", "reversed", "outside", "nan-window"],
)
def test_window_max_abs_error_bad_input(x, y, ref, lo, hi):
    with pytest.raises(ValueError):
        m.window_max_abs_error(x, y, ref, lo, hi)


def test_settle_time_exponential():
    tau, t0 = 1e-6, 1e-6
    y = np.where(T < t0, 0.0, 1 - np.exp(-(T - t0) / tau))
    expected = tau * math.log(100)
    assert m.settle_time(T, y, 1.0, 0.01, t0) == pytest.approx(expected, rel=0.01)
    # falling to 0 from above, and ref given as an array
    assert m.settle_time(T, 1 - y, np.zeros(T.size), 0.01, t0) == pytest.approx(expected, rel=0.01)


def test_settle_time_counts_last_excursion():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    y = [0.0, 1.0, 1.0, 1.5, 1.0, 1.0]
    assert m.settle_time(t, y, 1.0, 0.1, 0.0) == pytest.approx(3.8)
    assert m.settle_time(t, y, 1.0, 0.1, 1.0) == pytest.approx(2.8)
    assert m.settle_time(t, y, 1.0, 0.6, 1.0) == 0.0


@pytest.mark.parametrize(
    "t, y, ref, tol, t_start",
    [
        ([], [], 1.0, 0.1, 0.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 1.0, 0.1, 0.0),
        ([0.0, 1.0, 2.0], [0.0, NAN, 1.0], 1.0, 0.1, 0.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], [1.0, 1.0], 0.1, 0.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0, 0.0, 0.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0, 0.1, 3.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.5], 1.0, 0.1, 0.0),  # never settles
        ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 1.0, 0.1, 0.0),  # time runs back
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], "x", 0.1, 0.0),
    ],
    ids=["empty", "length", "nan", "ref-length", "tol", "start", "unsettled", "time", "ref"],
)
def test_settle_time_bad_input(t, y, ref, tol, t_start):
    with pytest.raises(ValueError):
        m.settle_time(t, y, ref, tol, t_start)


def pulse():
    # 0 -> 1 V rising 1..2 us, falling 6..8 us
    return np.interp(T, [0, 1e-6, 2e-6, 6e-6, 8e-6, 10e-6], [0, 0, 1, 1, 0, 0])


def test_first_crossing_rising_and_falling():
    y = pulse()
    assert m.first_crossing(T, y, 0.25) == pytest.approx(1.25e-6, rel=1e-3)
    assert m.first_crossing(T, y, 0.25, rising=False) == pytest.approx(7.5e-6, rel=1e-3)
    # a falling edge first, then a rising one
    assert m.first_crossing(T, 1 - y, 0.25) == pytest.approx(6.5e-6, rel=1e-3)
    assert m.first_crossing(T, 1 - y, 0.25, rising=False) == pytest.approx(1.75e-6, rel=1e-3)


@pytest.mark.parametrize(
    "t, y, level, rising",
    [
        ([], [], 0.5, True),
        ([0.0, 1.0], [0.0], 0.5, True),
        ([0.0, 1.0, 2.0], [0.0, NAN, 1.0], 0.5, True),
        ([0.0, 1.0], [1.0, 0.0], 0.5, True),  # only falls
        ([0.0, 1.0], [0.0, 1.0], 0.5, False),  # only rises
        ([0.0, 1.0], [0.0, 1.0], 2.0, True),
        ([0.0, 1.0], [0.0, 1.0], NAN, True),
    ],
    ids=["empty", "length", "nan", "no-rise", "no-fall", "out-of-range", "nan-level"],
)
def test_first_crossing_bad_input(t, y, level, rising):
    with pytest.raises(ValueError):
        m.first_crossing(t, y, level, rising)


def test_value_at_interpolates():
    y = pulse()
    assert m.value_at(T, y, 1.3e-6) == pytest.approx(0.3)
    assert m.value_at(T, y, 7.0e-6) == pytest.approx(0.5)
    assert m.value_at([0.0, 1.0], [2.0, 4.0], 0.25) == pytest.approx(2.5)


@pytest.mark.parametrize(
    "t, y, t0",
    [([], [], 0.0), ([0.0, 1.0], [0.0], 0.5), ([0.0, 1.0], [0.0, NAN], 0.5),
     ([0.0, 1.0], [0.0, 1.0], 1.5), ([0.0, 1.0], [0.0, 1.0], -0.5), ([0.0, 1.0], [0.0, 1.0], NAN)],
    ids=["empty", "length", "nan", "after", "before", "nan-t0"],
)
def test_value_at_bad_input(t, y, t0):
    with pytest.raises(ValueError):
        m.value_at(t, y, t0)


def test_mean_over_between_samples():
    t = [0.0, 1.0, 2.0, 3.0]
    y = [0.0, 0.0, 1.0, 1.0]
    assert m.mean_over(t, y, 0.0, 3.0) == pytest.approx(0.5)
    assert m.mean_over(t, y, 0.0, 2.0) == pytest.approx(0.25)
    assert m.mean_over(t, y, 1.5, 3.0) == pytest.approx((0.5 * (0.5 + 1.0) / 2 + 1.0) / 1.5)
    ramp = 2 * T / T[-1]
    assert m.mean_over(T, ramp, 2.05e-6, 4.05e-6) == pytest.approx(0.61)


@pytest.mark.parametrize(
    "t, y, t0, t1",
    [([], [], 0.0, 1.0), ([0.0, 1.0], [0.0], 0.0, 1.0), ([0.0, 1.0], [0.0, NAN], 0.0, 1.0),
     ([0.0, 1.0], [0.0, 1.0], 0.5, 0.5), ([0.0, 1.0], [0.0, 1.0], 0.8, 0.2),
     ([0.0, 1.0], [0.0, 1.0], 0.0, 2.0), ([0.0, 1.0], [0.0, 1.0], -1.0, 1.0)],
    ids=["empty", "length", "nan", "empty-window", "reversed", "after", "before"],
)
def test_mean_over_bad_input(t, y, t0, t1):
    with pytest.raises(ValueError):
        m.mean_over(t, y, t0, t1)


# input-stage switch

def test_transition_point():
    x = np.linspace(0.0, 1.2, 13)
    i = 10e-6 * x  # 0..12 uA
    assert m.transition_point(x, i, 5e-6) == pytest.approx(0.5)
    assert m.transition_point(x, i[::-1], 5e-6) == pytest.approx(0.7)  # falling current
    assert m.transition_point(x[::-1], i, 5e-6) == pytest.approx(0.7)  # sweep downwards
    assert m.transition_point(x, i, 3.5e-6) == pytest.approx(0.35)


@pytest.mark.parametrize(
    "x, i, level",
    [
        ([], [], 0.5),
        ([0.0], [0.0], 0.5),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
        ([0.0, 1.0, 2.0], [0.0, NAN, 1.0], 0.5),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 5.0),  # never crosses
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5),  # crosses twice
        ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5),  # x not strictly monotonic
        ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5),
    ],
    ids=["empty", "one", "length", "nan", "no-cross", "twice", "flat-x", "back-x"],
)
def test_transition_point_bad_input(x, i, level):
    with pytest.raises(ValueError):
        m.transition_point(x, i, level)


def test_loop_product_max_both_orders():
    f = [1.0, 0.5, 0.0]
    g = [0.0, 0.5, 1.0]
    assert m.loop_product_max(f, g) == pytest.approx(9 * 0.25)
    assert m.loop_product_max([0.2, 0.9, 0.6], [0.9, 0.2, 0.6], gain=4.0) == pytest.approx(1.44)
    assert m.loop_product_max([0.6, 0.9, 0.2], [0.6, 0.2, 0.9], gain=4.0) == pytest.approx(1.44)
    # leakage just outside 0..1 is tolerated
    assert m.loop_product_max([1 + 1e-7, -1e-7], [0.5, 1.0]) == pytest.approx(9 * 0.5, rel=1e-6)


@pytest.mark.parametrize(
    "f, g, gain",
    [
        ([], [], 9.0),
        ([0.5, 0.5], [0.5], 9.0),
        ([0.5, NAN], [0.5, 0.5], 9.0),
        ([0.5, 1.1], [0.5, 0.5], 9.0),
        ([0.5, 0.5], [-0.1, 0.5], 9.0),
        ([0.5, 0.5], [0.5, 0.5], 0.0),
        ([0.5, 0.5], [0.5, 0.5], NAN),
    ],
    ids=["empty", "length", "nan", "f-above-1", "g-below-0", "gain-zero", "gain-nan"],
)
def test_loop_product_max_bad_input(f, g, gain):
    with pytest.raises(ValueError):
        m.loop_product_max(f, g, gain)


def test_switch_state_both_orders():
    # one switch off at every point but the middle one, where the smaller is 0.4
    iswn = [10.0, 0.4, 1e-5]
    iswp = [1e-5, 0.7, 10.0]
    assert m.switch_state(iswn, iswp) == pytest.approx(0.4)
    assert m.switch_state(iswp, iswn) == pytest.approx(0.4)
    assert m.switch_state(iswn[::-1], iswp[::-1]) == pytest.approx(0.4)
    # a current read with the other sign counts by its size
    assert m.switch_state([-2.0, 5.0], [3.0, 1.0]) == pytest.approx(2.0)


@pytest.mark.parametrize(
    "iswn, iswp",
    [([], []), ([1.0, 2.0], [1.0]), ([1.0, NAN], [1.0, 1.0]), ([[1.0]], [[1.0]])],
)
def test_switch_state_bad_input(iswn, iswp):
    with pytest.raises(ValueError):
        m.switch_state(iswn, iswp)


# datasheet figures

def test_slew_rate_ramp_both_directions():
    t = np.linspace(0, 10e-6, 10001)
    up = np.clip((t - 1e-6) * 2e6, 0, 2.0)
    assert m.slew_rate(t, up, 0, 10e-6, 0, 2.0) == pytest.approx(2e6, rel=1e-3)
    down = 2.0 - up
    assert m.slew_rate(t, down, 0, 10e-6, 2.0, 0) == pytest.approx(2e6, rel=1e-3)


def test_slew_rate_uses_window():
    t = np.linspace(0, 10e-6, 10001)
    first = np.clip((t - 1e-6) * 1e6, 0, 1.0)
    second = np.clip((t - 5e-6) * 4e6, 0, 1.0)
    y = first - second
    assert m.slew_rate(t, y, 4e-6, 10e-6, 1.0, 0) == pytest.approx(4e6, rel=1e-3)


@pytest.mark.parametrize("t, y, start, stop, low, high", [
    ([0, 1, 2], [0, 0, 0], 0, 2, 0, 1),
    ([0, 1, 2], [0, 1, 2], 2, 1, 0, 1),
    ([0, 1, 2], [0, 1, 2], 0, 2, 1, 1),
    ([0, 1], [0, 1, 2], 0, 1, 0, 1),
    ([0, 1, 2], [0, float("nan"), 2], 0, 2, 0, 2),
])
def test_slew_rate_bad_input(t, y, start, stop, low, high):
    with pytest.raises(ValueError):
        m.slew_rate(t, y, start, stop, low, high)


def test_density_at_log_interpolation():
    freq = np.array([1e3, 1e5])
    density = np.array([10e-9, 30e-9])
    assert m.density_at(freq, density, 1e4) == pytest.approx(20e-9)
    assert m.density_at(freq, density, 1e3) == pytest.approx(10e-9)


@pytest.mark.parametrize("freq, density, f0", [
    ([1e3, 1e5], [1e-9, 2e-9], 1e6),
    ([1e5, 1e3], [1e-9, 2e-9], 1e4),
    ([1e3, 1e5], [1e-9, -2e-9], 1e4),
    ([1e3, 1e5], [1e-9], 1e4),
    ([1e3, 1e5], [1e-9, float("nan")], 1e4),
])
def test_density_at_bad_input(freq, density, f0):
    with pytest.raises(ValueError):
        m.density_at(freq, density, f0)


def test_gain_range_clipped_inverter():
    x = np.linspace(0, 3.3, 331)
    y = np.clip(3.3 - x, 0.08, 3.2)
    low, high = m.gain_range(x, y, 0.99, 1.65)
    assert low == pytest.approx(0.09, abs=0.011)
    assert high == pytest.approx(3.2, abs=0.011)


def test_gain_range_stops_at_first_loss_either_side():
    x = np.arange(11.0)
    y = np.array([0, 1, 2, 2.5, 3.5, 4.5, 5.5, 6.5, 7, 8, 9])
    assert m.gain_range(x, y, 0.9, 5) == (3.5, 5.5)
    assert m.gain_range(x, -y, 0.9, 5) == (-5.5, -3.5)


def test_gain_range_sign_reversal():
    # a slope of the other sign is lost gain, however steep
    x = np.arange(7.0)
    y = np.array([0, 1, 2, 3, 2, 5, 6])
    assert m.gain_range(x, y, 0.5, 1) == (0.0, 2.0)


@pytest.mark.parametrize("x, y, share, centre", [
    ([0, 1, 2], [1, 1, 1], 0.9, 1),
    ([0, 1, 2], [0, 1, 2], 0, 1),
    ([0, 1, 2], [0, 1, 2], 1, 1),
    ([2, 1, 0], [0, 1, 2], 0.9, 1),
    ([0, 1, 2], [0, 1, 2], 0.9, 3),
    ([0, 1], [0, 1], 0.9, 0.5),
    ([0, 1, 2], [0, float("nan"), 2], 0.9, 1),
])
def test_gain_range_bad_input(x, y, share, centre):
    with pytest.raises(ValueError):
        m.gain_range(x, y, share, centre)
