import os
import sys
from pathlib import Path

import numpy as np

from kunra.measure import (
    dc_gain_db,
    density_at,
    first_crossing,
    gain_range,
    loop_product_max,
    mean_over,
    pole_frequency,
    ratio_max_min,
    settle_time,
    slew_rate,
    switch_state,
    transition_point,
    unity_gain,
    value_at,
    window_max_abs_error,
    worst,
)
from kunra.ngdata import read_wrdata, require
from kunra.stimulus import SEQUENCES, changes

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
    state("state.txt")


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


# the stage bench's loop points: both rails, the middle and the gm peak of each half
STAGE_POINTS = ("low", "nswitch", "mid", "pswitch", "high")


def stage():
    state("state_mirror.txt", "state_plus.txt", "state_minus.txt",
          *(f"state_{point}.txt" for point in STAGE_POINTS))
    freq, mirror = require(read_wrdata(run_file("mirror.txt")), "frequency", "h")
    pole = pole_frequency(freq, mirror)
    gbw = []
    for point in STAGE_POINTS:
        freq, gain = require(read_wrdata(run_file(f"loop_{point}.txt")), "frequency", "t")
        gbw.append(unity_gain(freq, gain)[0])
    figure("mirror_pole_mhz", pole / 1e6)
    figure("gbw_max_mhz", worst(gbw, "max") / 1e6)
    figure("pole_ratio", pole / worst(gbw, "max"))


# differential step between the two gm sweeps
INPUTGM_STEP = 1e-3


def inputgm():
    state("state_plus.txt", "state_minus.txt")
    (gm,) = require(read_wrdata(run_file("gm.txt")), "gm")
    gm = np.abs(gm)
    figure("gm_min_us", worst(gm, "min") * 1e6)
    figure("gm_max_us", worst(gm, "max") * 1e6)
    figure("gm_ratio", ratio_max_min(gm))

    # each pair's gm/Id per device at VDD/2, where both carry their middle current
    names = ("v-sweep", "in1", "in2", "ip1", "ip2")
    plus = require(read_wrdata(run_file("pairs_plus.txt")), *names)
    minus = require(read_wrdata(run_file("pairs_minus.txt")), *names)
    level = plus[0]
    k = int(np.argmin(np.abs(level - supply() / 2)))
    if abs(level[k] - supply() / 2) > 5e-3 or not np.allclose(level, minus[0]):
        raise ValueError("the pair sweeps do not hold a common point at VDD/2")
    def pair_figures(first, second, point):
        current = (plus[first][point] + plus[second][point] + minus[first][point] + minus[second][point]) / 4
        swing = (plus[first][point] - plus[second][point]) - (minus[first][point] - minus[second][point])
        return abs(swing) / INPUTGM_STEP, current

    # and the exponent of gm against current from the middle to the pair's own rail,
    # where it carries four times as much
    for pair, first, second, rail in (("n", 1, 2, -1), ("p", 3, 4, 0)):
        gm_mid, current_mid = pair_figures(first, second, k)
        gm_rail, current_rail = pair_figures(first, second, rail)
        if current_mid <= 0 or current_rail <= current_mid:
            raise ValueError(f"{pair} pair currents do not rise from VDD/2 to its rail")
        figure(f"gm_id_{pair}_mid", gm_mid / current_mid)
        figure(f"alpha_{pair}", np.log(gm_rail / gm_mid) / np.log(current_rail / current_mid))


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


def method():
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


# follower input levels: 0.1 V, 0.15 V, VDD/2, VDD-0.15 V and VDD-0.1 V
FOLLOWER_LEVELS = ("bottom", "low", "mid", "high", "top")

# levels that the bandwidth row holds, 0.15 V to VDD-0.15 V
FOLLOWER_RANGE = ("low", "mid", "high")


def follower():
    state(*(f"state_{point}.txt" for point in FOLLOWER_LEVELS))
    bandwidths = {}
    for point in FOLLOWER_LEVELS:
        freq, closed = require(read_wrdata(run_file(f"follower_{point}.txt")), "frequency", "h")
        bandwidths[point] = pole_frequency(freq, closed)
        figure(f"bw_{point}_mhz", bandwidths[point] / 1e6)
    figure("bw_min_mhz", worst([bandwidths[point] for point in FOLLOWER_RANGE], "min") / 1e6)


# step bench: full-scale edges at 1 us and 6 us, a 0.1 V step at 14 us
STEP_EDGES = {"rise": (1e-6, 6e-6), "fall": (6e-6, 11e-6)}
SMALL_EDGE = (14e-6, 17e-6)
STEP_MARGIN = 0.15


def edge_slew(time, out, vdd):
    """Slew rate in V/s of the full-scale rising and falling steps, between 20 % and 80 %."""
    low = STEP_MARGIN
    high = vdd - STEP_MARGIN
    rates = {}
    for name, (start, stop) in STEP_EDGES.items():
        begin, end = (low, high) if name == "rise" else (high, low)
        rates[name] = slew_rate(time, out, start, stop, begin, end)
    return rates


def step():
    time, source, out = require(read_wrdata(run_file("step.txt")), "time", "v(src)", "v(out)")
    rates = edge_slew(time, out, supply())

    # settle to half an lsb of 12 bits about the output's own final value,
    # because the offset alone is larger than that band
    band = supply() / 2 ** 13
    for name, (start, stop) in STEP_EDGES.items():
        figure(f"slew_{name}_v_us", rates[name] / 1e6)
        window = (time >= start) & (time <= stop)
        final = value_at(time, out, stop)
        settle = settle_time(time[window], out[window], final, band, start)
        figure(f"settle_{name}_ns", settle * 1e9)

    start, stop = SMALL_EDGE
    window = (time >= start) & (time <= stop)
    before = value_at(time, out, start)
    final = value_at(time, out, stop)
    height = final - before
    if height <= 0:
        raise ValueError("small step did not move the output up")
    settle = settle_time(time[window], out[window], final, 1e-3 * height, start)
    figure("settle_small_ns", settle * 1e9)
    figure("overshoot_small_pct", (worst(out[window], "max") - final) / height * 100)


NOISE_FREQUENCIES = {"1k": 1e3, "100k": 1e5, "1m": 1e6}


def noise():
    for point in COMMON_MODES:
        data = read_wrdata(run_file(f"noise_{point}.txt"))
        freq, density = require(data, "frequency", "inoise_spectrum")
        for name, value in NOISE_FREQUENCIES.items():
            figure(f"en_{point}_{name}_nv", density_at(freq, density, value) * 1e9)


REJECTION_FREQUENCIES = {"dc": 10.0, "100k": 1e5, "1m": 1e6}


def rejection_db(name):
    freq, response = require(read_wrdata(run_file(f"{name}.txt")), "frequency", "h")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise ValueError(f"{name}: zero response")
    for label, value in REJECTION_FREQUENCIES.items():
        level = density_at(freq, magnitude, value)
        figure(f"{name}_{label}_db", -20 * np.log10(level))


def psrr():
    for name in ("psrr_pos", "psrr_neg", "cmrr"):
        rejection_db(name)


# gain of the inverting stage kept within 1 % of its mid-supply value, which is
# a loop gain of at least 40 dB with the feedback factor of one half
SWING_GAIN_SHARE = 0.99


def swing():
    source, out = require(read_wrdata(run_file("swing.txt")), "v(src)", "v(out)")
    low, high = gain_range(source, out, SWING_GAIN_SHARE, supply() / 2)
    figure("swing_low_v", low)
    figure("swing_high_v", high)


# modes benches: judged windows of the single-pair codes (design review, R10)
N_ONLY_FROM = 1.5
P_ONLY_UP_TO = 1.6
SINGLE_PAIR = {"001": ("n", "p"), "010": ("p", "n")}
AVERAGE = 0.2e-6
COPY_UNIT = 1e-6


def in_window(code, vcm):
    if code == "001":
        return vcm >= N_ONLY_FROM
    if code == "010":
        return vcm <= P_ONLY_UP_TO
    return True


def level(time, values, moment):
    return mean_over(time, values, moment - AVERAGE / 2, moment + AVERAGE / 2)


# the switch paths are judged from 1 us before dvdd arrives
DVDD_LEAD = 1e-6
LINES = ("n_only", "p_only", "p_copy", "n_copy")


def decoded(n_only, p_only, p_copy, n_copy):
    """Code that the mux acts on for a set of mode lines: a single-pair request needs
    its own line high and the other low, and each copy follows its own line."""
    if n_only and not p_only:
        return "001"
    if p_only and not n_only:
        return "010"
    if p_copy and not n_copy:
        return "011"
    if n_copy and not p_copy:
        return "100"
    return "000"


def modes(vcm, sequence="reduced"):
    data = read_wrdata(run_file("modes.txt"))
    time, idd, iatest, iswn, iswp, inpair, ippair, iclamp = require(
        data, "time", "idd", "iatest", "iswn", "iswp", "inpair", "ippair", "iclamp"
    )
    source, out, logic = require(data, "v(src)", "v(out)", "v(dvdd)")
    lines = dict(zip(LINES, require(data, *(f"v({line})" for line in LINES))))
    steps_of_run = changes(SEQUENCES[sequence])

    # the reference's compliance clamp over the whole run, start-up included
    figure("clamp_max_na", worst(np.abs(iclamp), "max") * 1e9)

    # switch paths through every change, and their normal state at each settled point
    after = time >= steps_of_run[0][2] - DVDD_LEAD
    peak = np.maximum(np.abs(iswn), np.abs(iswp))
    figure("switch_peak_ua", worst(peak[after], "max") * 1e6)
    settled_state = []
    steps = []
    starved = []
    working = []
    errors = []
    copies = {"p": [], "n": []}
    off = []
    settled_supply = {}
    for name, code, moment, judged, settled in steps_of_run:
        if code == "random":
            # tm_rst_n high as dvdd rises: the code is whatever the flops came up in
            high = level(time, logic, settled) / 2
            state = {line: level(time, wave, settled) > high for line, wave in lines.items()}
            code = decoded(**state)
            window = (time >= moment) & (time <= settled)
            figure("reset_high_lines", sum(2 ** k for k, line in enumerate(LINES) if state[line]))
            figure("reset_high_peak_ua", worst(peak[window], "max") * 1e6)
            expected = (COPY_UNIT if state["p_copy"] else 0) - (COPY_UNIT if state["n_copy"] else 0)
            figure("reset_high_atest_error_ua", abs(level(time, iatest, settled) - expected) * 1e6)
        supply_settled = level(time, idd, settled)
        settled_supply[name] = supply_settled
        steps.append(abs(level(time, idd, judged) / supply_settled - 1))
        figure(f"idd_{name}_ua", supply_settled * 1e6)
        settled_state.append(min(abs(level(time, iswn, settled)), abs(level(time, iswp, settled))))
        pairs = {"n": level(time, inpair, settled), "p": level(time, ippair, settled)}
        if code in SINGLE_PAIR and in_window(code, vcm):
            kept, dropped = SINGLE_PAIR[code]
            working.append(pairs[kept])
            starved.append(abs(pairs[dropped]))
        if in_window(code, vcm):
            errors.append(abs(level(time, out, settled) - level(time, source, settled)))
        pin = level(time, iatest, settled)
        if name == "dvdd_reset_high":
            continue
        if code == "011":
            copies["p"].append(pin)
        elif code == "100":
            copies["n"].append(pin)
        else:
            off.append(abs(pin))

    figure("switch_state_ua", worst(settled_state, "max") * 1e6)
    figure("idd_step_pct", worst(steps, "max") * 100)

    # dvdd dropped in a single-pair code must leave the amplifier in normal mode
    figure("dvdd_absent_idd_pct",
           abs(settled_supply["dvdd_absent"] / settled_supply["dvdd_late"] - 1) * 100)
    figure("working_pair_min_ua", worst(working, "min") * 1e6)
    figure("starved_pair_max_ua", worst(starved, "max") * 1e6)
    figure("follow_err_max_mv", worst(errors, "max") * 1e3)

    # the matrix visits each copy code several times, so the visit farthest from one
    # tail unit (1 uA) stands for them all
    for side in ("p", "n"):
        if not copies[side]:
            raise ValueError(f"no visit to the {side} tail copy code")
        farthest = max(copies[side], key=lambda current: abs(abs(current) - COPY_UNIT))
        figure(f"atest_{side}_copy_ua", farthest * 1e6)
    figure("atest_off_na", worst(off, "max") * 1e9)


def modes_low():
    modes(0.05)


def modes_mid():
    modes(supply() / 2)


def modes_high():
    modes(supply() - 0.05)


def matrix_low():
    modes(0.05, "matrix")


def matrix_mid():
    modes(supply() / 2, "matrix")


def matrix_high():
    modes(supply() - 0.05, "matrix")


# testpin bench: pin levels and the instants each is read, near the end of its 3 us
PIN_LEVELS = (0.5, 1.0, 1.5, 2.0, 2.5)
PIN_READS = {"p": [17.8e-6, 20.8e-6, 23.8e-6, 26.8e-6, 29.8e-6],
             "n": [37.8e-6, 40.8e-6, 43.8e-6, 46.8e-6, 49.8e-6]}


def testpin():
    data = read_wrdata(run_file("testpin.txt"))
    time, pin, itn, itp, pin_level, iclamp = require(
        data, "time", "ipin", "itn", "itp", "v(atest)", "iclamp")
    state("testpin.txt")
    figure("clamp_max_na", worst(np.abs(iclamp), "max") * 1e9)
    errors = []
    for side, unit, sign in (("p", itp, 1), ("n", itn, -1)):
        for level, moment in zip(PIN_LEVELS, PIN_READS[side]):
            if abs(value_at(time, pin_level, moment) - level) > 1e-3:
                raise ValueError(f"pin is not at {level} V at {moment:g} s")
            reference = value_at(time, unit, moment)
            if reference <= 0:
                raise ValueError(f"{side} tail unit current is not positive")

            # the p copy sources current out of the pin and the n copy sinks it
            current = sign * value_at(time, pin, moment)
            errors.append(abs(current / reference - 1))
            if level == 1.5:
                figure(f"copy_{side}_ua", current * 1e6)
    figure("copy_err_pct", worst(errors, "max") * 100)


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
    "method": method,
    "follower": follower,
    "step": step,
    "noise": noise,
    "psrr": psrr,
    "swing": swing,
    "modes_low": modes_low,
    "modes_mid": modes_mid,
    "modes_high": modes_high,
    "matrix_low": matrix_low,
    "matrix_mid": matrix_mid,
    "matrix_high": matrix_high,
    "testpin": testpin,
}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: python3 -m kunra.post " + "|".join(BENCHES))
    BENCHES[sys.argv[1]]()
