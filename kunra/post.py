import os
import sys
from pathlib import Path

import numpy as np

from kunra.measure import (
    dc_gain_db,
    first_crossing,
    loop_product_max,
    mean_over,
    pole_frequency,
    ratio_max_min,
    settle_time,
    switch_state,
    transition_point,
    unity_gain,
    value_at,
    window_max_abs_error,
    worst,
)
from kunra.ngdata import read_wrdata, require

COMMON_MODES = ("low", "mid", "high")


def run_file(name):
    return Path(os.environ["SIGNOFF_DIR"]) / name


def figure(name, value):
    print(f"{name} = {value:.6g}")


def state(*names):
    """switch_state_ua over every point of the named files."""
    iswn = []
    iswp = []
    for name in names:
        n_current, p_current = require(read_wrdata(run_file(name)), "iswn", "iswp")
        iswn.append(n_current)
        iswp.append(p_current)
    figure("switch_state_ua", switch_state(np.concatenate(iswn), np.concatenate(iswp)) * 1e6)


def loop():
    state(*(f"state_{point}.txt" for point in COMMON_MODES))
    for point in COMMON_MODES:
        data = read_wrdata(run_file(f"loop_{point}.txt"))
        freq, gain = require(data, "frequency", "t")
        gbw, pm = unity_gain(freq, gain)
        figure(f"gbw_{point}_mhz", gbw / 1e6)
        figure(f"pm_{point}_deg", pm)


# a switch reads up to about 1e-4 above its tail, because the tail is taken as
# ten times one unit device; clip that, but refuse a share that is really wrong
SHARE_TOLERANCE = 1e-3


def switch_share(current, tail):
    share = current / tail
    if np.any(share < -SHARE_TOLERANCE) or np.any(share > 1 + SHARE_TOLERANCE):
        raise ValueError("switch share outside 0..1: the switch or tail current is wrong")
    return np.clip(share, 0.0, 1.0)


def switch_figures(prefix=""):
    data = read_wrdata(run_file("switch.txt"))
    vcm, iswn, iswp, itn, itp, inpair, ippair = require(
        data, "v-sweep", "iswn", "iswp", "itn", "itp", "inpair", "ippair"
    )
    f_share = switch_share(iswn, itn)
    g_share = switch_share(iswp, itp)
    low = transition_point(vcm, f_share, 0.5)
    high = transition_point(vcm, g_share, 0.5)
    figure(prefix + "transition_n_v", low)
    figure(prefix + "transition_p_v", high)
    figure(prefix + "transition_gap_v", high - low)
    figure(prefix + "loop_gain_max", loop_product_max(f_share, g_share))
    figure(prefix + "n_pair_min_ua", worst(inpair, "min") * 1e6)
    figure(prefix + "n_pair_max_ua", worst(inpair, "max") * 1e6)
    figure(prefix + "p_pair_min_ua", worst(ippair, "min") * 1e6)
    figure(prefix + "p_pair_max_ua", worst(ippair, "max") * 1e6)


def cmsweep():
    switch_figures()
    state("switch.txt", *(f"state_{k}.txt" for k in range(64)))
    gbw = []
    pm = []
    for k in range(64):
        freq, gain = require(read_wrdata(run_file(f"cm_{k}.txt")), "frequency", "t")
        point = unity_gain(freq, gain)
        gbw.append(point[0])
        pm.append(point[1])
    figure("gbw_ratio", ratio_max_min(gbw))
    figure("gbw_min_mhz", worst(gbw, "min") / 1e6)
    figure("gbw_max_mhz", worst(gbw, "max") / 1e6)
    figure("pm_min_deg", worst(pm, "min"))


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def dcgain():
    state(*(f"state_{k}.txt" for k in range(32)))
    gains = []
    for k in range(32):
        data = read_wrdata(run_file(f"gain_{k}.txt"))
        (gain,) = require(data, "t")
        gains.append(dc_gain_db(gain))
    figure("gain_min_db", worst(gains, "min"))


def offset():
    state(*(f"state_{point}.txt" for point in COMMON_MODES))


def track():
    state("track.txt")
    source, out = require(read_wrdata(run_file("track.txt")), "v(src)", "v(out)")
    error = window_max_abs_error(source, out, source, 0.15, supply() - 0.15)
    figure("track_err_mv", error * 1e3)


def idd():
    time, current = require(read_wrdata(run_file("idd.txt")), "time", "idd")
    levels = [mean_over(time, current, start, start + 5e-6) for start in (15e-6, 35e-6, 55e-6)]
    for name, level in zip(COMMON_MODES, levels):
        figure(f"idd_{name}_ua", level * 1e6)
    figure("idd_ua", worst(levels, "max") * 1e6)


def ramp():
    source, out = require(read_wrdata(run_file("ramp.txt")), "v(src)", "v(out)")
    error = window_max_abs_error(source, out, source, 0.15, supply() - 0.15)
    figure("ramp_err_mv", error * 1e3)


def powerup():
    settle = []
    for point in COMMON_MODES:
        data = read_wrdata(run_file(f"powerup_{point}.txt"))
        time, avdd, source, out = require(data, "time", "v(avdd)", "v(src)", "v(out)")
        start = first_crossing(time, avdd, 0.9 * supply())
        settle.append(settle_time(time, out, source, 12e-3, start))
        figure(f"settle_{point}_us", settle[-1] * 1e6)
    figure("settle_us", worst(settle, "max") * 1e6)


def latch():
    time, iswn, iswp = require(read_wrdata(run_file("latch.txt")), "time", "iswn", "iswp")
    figure("iswn_start_ua", iswn[0] * 1e6)
    figure("iswn_ua", value_at(time, iswn, 5e-6) * 1e6)
    figure("iswp_ua", value_at(time, iswp, 5e-6) * 1e6)


def stage():
    state("state_mirror.txt", *(f"state_{point}.txt" for point in COMMON_MODES))
    freq, mirror = require(read_wrdata(run_file("mirror.txt")), "frequency", "h")
    pole = pole_frequency(freq, mirror)
    gbw = []
    for point in COMMON_MODES:
        freq, gain = require(read_wrdata(run_file(f"loop_{point}.txt")), "frequency", "t")
        gbw.append(unity_gain(freq, gain)[0])
    figure("mirror_pole_mhz", pole / 1e6)
    figure("gbw_max_mhz", worst(gbw, "max") / 1e6)
    figure("pole_ratio", pole / worst(gbw, "max"))


def inputgm():
    state("state_plus.txt", "state_minus.txt")
    (gm,) = require(read_wrdata(run_file("gm.txt")), "gm")
    gm = np.abs(gm)
    figure("gm_min_us", worst(gm, "min") * 1e6)
    figure("gm_max_us", worst(gm, "max") * 1e6)
    figure("gm_ratio", ratio_max_min(gm))


def shifted():
    switch_figures()
    state("switch.txt")


COPY_PIN_RANGE = (0.5, 2.5)


def copy():
    state("copy.txt", "copy_off.txt")
    data = read_wrdata(run_file("copy.txt"))
    pin, icn, icp, itn, itp = require(data, "v-sweep", "icn", "icp", "itn", "itp")
    low, high = COPY_PIN_RANGE
    for side, current, unit in (("n", icn, itn), ("p", icp, itp)):
        # a reversed sense source or a dead tail reads as a unit at or below zero
        if np.any(unit <= 0):
            raise ValueError(f"{side} tail unit current is not positive")

        # the tail is ten units, so one tenth of it is the sensed unit
        ratio = current / unit
        error = window_max_abs_error(pin, ratio, np.ones_like(ratio), low, high)
        figure(f"copy_{side}_err_pct", error * 100)
        figure(f"copy_{side}_low_ua", value_at(pin, current, low) * 1e6)
        figure(f"copy_{side}_high_ua", value_at(pin, current, high) * 1e6)
        figure(f"tail_{side}_ua", worst(10 * unit, "min") * 1e6)

    icn, icp = require(read_wrdata(run_file("copy_off.txt")), "icn", "icp")
    figure("copy_off_na", worst(np.abs(np.concatenate([icn, icp])), "max") * 1e9)


def follower():
    state("state_follower.txt", "state_loop.txt")

    # the follower's own gain carries the common-mode gain, so compare closed-loop
    # responses rather than a loop gain taken back out of it
    freq, closed = require(read_wrdata(run_file("follower.txt")), "frequency", "h")
    freq_loop, gain = require(read_wrdata(run_file("loop.txt")), "frequency", "t")
    if not np.array_equal(freq, freq_loop):
        raise ValueError("follower and loop runs use different frequencies")
    predicted = gain / (1 + gain)
    bandwidth = pole_frequency(freq, closed)
    bandwidth_loop = pole_frequency(freq, predicted)
    peak = 20 * np.log10(worst(np.abs(closed), "max"))
    peak_loop = 20 * np.log10(worst(np.abs(predicted), "max"))
    figure("bw_follower_mhz", bandwidth / 1e6)
    figure("bw_loop_mhz", bandwidth_loop / 1e6)
    figure("bw_diff_pct", abs(bandwidth / bandwidth_loop - 1) * 100)
    figure("peak_follower_db", peak)
    figure("peak_loop_db", peak_loop)
    figure("peak_diff_db", abs(peak - peak_loop))


BENCHES = {
    "loop": loop,
    "cmsweep": cmsweep,
    "dcgain": dcgain,
    "offset": offset,
    "track": track,
    "idd": idd,
    "ramp": ramp,
    "powerup": powerup,
    "latch": latch,
    "stage": stage,
    "inputgm": inputgm,
    "shifted": shifted,
    "copy": copy,
    "follower": follower,
}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: python3 -m kunra.post " + "|".join(BENCHES))
    BENCHES[sys.argv[1]]()
