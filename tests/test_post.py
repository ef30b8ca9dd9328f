import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kunra import post
from kunra.ngdata import read_wrdata

ROOT = Path(__file__).parent.parent
POINTS = ("low", "mid", "high")


# wrdata files as ngspice writes them with wr_vecnames and wr_singlescale

def write(directory, name, scale, *vectors):
    """Header of names, then rows; a complex vector is two columns, re and im."""
    names = [scale[0]]
    columns = [np.asarray(scale[1], dtype=float)]
    for vector, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [vector, vector]
            columns += [values.real, values.imag]
        else:
            names.append(vector)
            columns.append(values.astype(float))
    lines = ["".join(f" {n:<17}" for n in names)]
    lines += ["".join(f"{v: .10e} " for v in row) for row in zip(*columns)]
    (directory / name).write_text("\n".join(lines) + "\n")


def parse(text):
    """The printed 'name = number' lines, in order; anything else fails."""
    result = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        name, value = match.groups()
        assert name not in result, f"{name} printed twice"
        result[name] = float(value)
    return result


def figures(capsys):
    return parse(capsys.readouterr().out)


# figures read off an ac grid by interpolation, on the test loops good to 1e-3
GBW = {"rel": 2e-3}
PM = {"abs": 0.05}


def check(got, expected, rel=1e-5, loose=None):
    """The same names in the same order, each value within rel or its loose tolerance.

    The figures are printed to six digits, hence rel 1e-5 for exact ones.
    """
    assert list(got) == list(expected)
    loose = loose or {}
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, **loose.get(name, {"rel": rel})), name


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path


def ac_grid(per_decade, start, stop):
    n = round(per_decade * math.log10(stop / start))
    return start * 10 ** (np.arange(n + 1) / per_decade)


def loop_gain(freq, fc, pm, p1=100.0):
    """T = a0 / ((1 + jf/p1)(1 + jf/p2)) with |T(fc)| = 1 and margin pm there."""
    p2 = fc / math.tan(math.radians(180 - pm) - math.atan(fc / p1))
    a0 = math.hypot(1, fc / p1) * math.hypot(1, fc / p2)
    return a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def write_loop(directory, name, fc, pm, per_decade=40):
    freq = ac_grid(per_decade, 1e3, 1e9)
    write(directory, name, ("frequency", freq), ("t", loop_gain(freq, fc, pm)))


# bench files, each with its known figures

def make_states(d, names, peak=0, rows=1, level=0.3e-6):
    """Switch currents at operating points; one point of one file has both switches on.

    The other points alternate which switch is off, so a worst taken from one
    switch alone, or from the larger of the two, is caught.
    """
    for k, name in enumerate(names):
        iswn = np.full(rows, 9.7e-6)
        iswp = np.full(rows, 2e-11 * (k + 1))
        if k % 2:
            iswn, iswp = iswp, iswn
        if k == peak:
            pair = (level, 1.5 * level) if k % 2 else (1.5 * level, level)
            iswn[rows // 2], iswp[rows // 2] = pair
        write(d, name, ("avdd", np.full(rows, 3.3)), ("iswn", iswn), ("iswp", iswp))
    return {"switch_state_ua": level * 1e6}


def make_loop(d, gbw=(16e6, 14e6, 15e6), pm=(78, 79, 81), peak=1):
    expected = make_states(d, [f"state_{point}.txt" for point in POINTS], peak)
    for point, fc, margin in zip(POINTS, gbw, pm):
        write_loop(d, f"loop_{point}.txt", fc, margin)
        expected[f"gbw_{point}_mhz"] = fc / 1e6
        expected[f"pm_{point}_deg"] = margin
    return expected


def make_switch(d, vdd=3.3, g_top=1.0):
    vcm = np.round(np.arange(0.05, vdd - 0.05 + 1e-9, 0.01), 10)
    f_share = np.interp(vcm, [0.4, 1.6], [1, 0])  # n share, 0.5 at 1.0 V
    g_share = np.interp(vcm, [1.5, 3.1], [0, g_top])  # p share, 0.5 at 2.3 V
    itn = 10e-6 * (1 + 0.1 * vcm)  # the tail copies are not flat
    itp = 20e-6 * (1 - 0.05 * vcm)
    # the n tail copy reads 1e-4 low at the bottom rail, as in the ss_cold run
    iswn = f_share * itn * np.where(vcm < 0.3, 1 + 1e-4, 1)
    inpair = 40e-6 * (1 - f_share) + 0.2e-6
    ippair = 38e-6 * (1 - g_share) + 0.5e-6
    write(
        d, "switch.txt", ("v-sweep", vcm), ("iswn", iswn), ("iswp", g_share * itp),
        ("itn", itn), ("itp", itp), ("inpair", inpair), ("ippair", ippair),
    )
    # both shares are nonzero only on 1.5..1.6 V, their product peaks at 1.55 V
    state = np.max(np.minimum(iswn, g_share * itp))
    return {
        "transition_n_v": 1.0,
        "transition_p_v": 2.3,
        "transition_gap_v": 1.3,
        "loop_gain_max": 9 * (0.05 / 1.2) * (0.05 / 1.6),
        "n_pair_min_ua": 0.2,
        "n_pair_max_ua": 40.2,
        "p_pair_min_ua": 0.5,
        "p_pair_max_ua": 38.5,
        "switch_state_ua": state * 1e6,
    }


def make_cmsweep(d, reverse=False):
    # the lowest gbw, the highest gbw and the lowest margin at the two ends
    gbw = [12e6] * 64
    pm = [65.0] * 64
    gbw[0], pm[0] = 10e6, 70.0
    gbw[-1], pm[-1] = 15e6, 50.0
    gbw[20], pm[20] = 11e6, 60.0
    if reverse:
        gbw, pm = gbw[::-1], pm[::-1]
    for k in range(64):
        write_loop(d, f"cm_{k}.txt", gbw[k], pm[k], per_decade=20)
    expected = make_switch(d)
    # one ac point has both switches further on than anywhere on the dc sweep
    names = [f"state_{k}.txt" for k in range(64)]
    expected.update(make_states(d, names, peak=63 if reverse else 0, level=2e-6))
    expected.update(gbw_ratio=1.5, gbw_min_mhz=10.0, gbw_max_mhz=15.0, pm_min_deg=50.0)
    return expected


def make_dcgain(d, reverse=False):
    freq = ac_grid(5, 1e-2, 1)
    a0 = [3e5] * 32
    a0[0], a0[15] = 1e5, 2e5
    if reverse:
        a0 = a0[::-1]
    expected = make_states(d, [f"state_{k}.txt" for k in range(32)], peak=0 if reverse else 31)
    for k in range(32):
        # a pole at 0.1 Hz: the gain at 1 Hz is 20 dB under that at 10 mHz
        write(d, f"gain_{k}.txt", ("frequency", freq), ("t", a0[k] / (1 + 1j * freq / 0.1)))
    expected["gain_min_db"] = 100 - 10 * math.log10(1.01)
    return expected


def make_offset(d, peak=2):
    # one dc sweep of 21 points; the peak sits at the first or the last of them
    expected = make_states(d, ["state.txt"], peak=0, rows=21, level=0.4e-6)
    data = read_wrdata(d / "state.txt")
    iswn, iswp = data["iswn"], data["iswp"]
    iswn[10], iswp[10] = 9.7e-6, 2e-11
    if peak == 0:
        iswn[0], iswp[0] = 0.4e-6, 0.6e-6
    else:
        iswn[20], iswp[20] = 0.6e-6, 0.4e-6
    write(d, "state.txt", ("avdd", np.full(21, 3.3)), ("iswn", iswn), ("iswp", iswp))
    return expected


def make_track(d, peak="last", vdd=3.3):
    # the deck sweeps the window itself, so its end samples carry the peak; here
    # the sweep runs 50 mV further each side, where the error is 30 mV
    vin = np.round(np.arange(0.10, vdd - 0.10 + 1e-9, 0.01), 10)
    error = np.full(vin.size, 2e-3)
    error[vin == 1.5] = -3e-3
    error[vin == (0.15 if peak == "first" else round(vdd - 0.15, 10))] = 4.5e-3
    error[(vin < 0.15) | (vin > vdd - 0.15 + 1e-9)] = 30e-3
    # the n switch hands over near 1 V, the p switch near 2.3 V; both conduct a little at 1.6 V
    iswn = np.interp(vin, [0.5, 1.6, 1.61], [10e-6, 0.2e-6, 1e-11])
    iswp = np.interp(vin, [1.59, 1.6, 2.8], [1e-11, 0.25e-6, 10e-6])
    write(d, "track.txt", ("v-sweep", vin), ("v(src)", vin), ("v(out)", vin - error),
          ("iswn", iswn), ("iswp", iswp))
    return {"switch_state_ua": 0.2, "track_err_mv": 4.5}


def make_idd(d, levels=(240e-6, 230e-6, 250e-6)):
    time = np.round(np.arange(3001) * 20e-9, 15)
    current = np.select([time < 20.5e-6, time < 40.5e-6], levels[:2], levels[2])
    # 1 MHz ripple, five whole periods in each window
    current = current + 20e-6 * np.sin(2 * np.pi * 1e6 * time)
    # start-up and settling after each step, before the windows
    for start, stop in ((0, 3e-6), (21e-6, 30e-6), (41e-6, 50e-6)):
        current[(time >= start) & (time <= stop)] += 100e-6
    vin = np.interp(time, [0, 20e-6, 21e-6, 40e-6, 41e-6, 60e-6], [0.05, 0.05, 1.65, 1.65, 3.25, 3.25])
    write(d, "idd.txt", ("time", time), ("idd", current), ("v(src)", vin), ("v(out)", vin))
    expected = {f"idd_{p}_ua": level * 1e6 for p, level in zip(POINTS, levels)}
    expected["idd_ua"] = max(levels) * 1e6
    return expected


def make_ramp(d, peak_at=22e-6, vdd=3.3):
    time = np.round(np.arange(2201) * 0.1e-6, 15)
    vin = np.interp(time, [0, 10e-6, 210e-6, 220e-6], [0, 0, vdd, vdd])
    # 1 mV low throughout, 2.5 mV high at one instant, held 140 mV off each rail,
    # so that just outside the window the error is 8 mV and more
    bump = np.interp(time, [peak_at - 1e-6, peak_at, peak_at + 1e-6], [0, 3.5e-3, 0])
    out = np.clip(vin - 1e-3 + bump, 0.14, vdd - 0.14)
    write(d, "ramp.txt", ("time", time), ("v(src)", vin), ("v(out)", out))
    return {"ramp_err_mv": 2.5}


def make_powerup(d, settle=(3.0, 0.5, 2.0), vdd=3.3):
    time = np.round(np.arange(2001) * 20e-9, 15)
    avdd = np.interp(time, [0, 10e-6], [0, vdd])  # 90 % at 9 us
    expected = {}
    for point, level, s in zip(POINTS, (0.05, vdd / 2, vdd - 0.05), settle):
        # far off until 8.8 us, then one excursion of -30 mV that passes back
        # into the 12 mV band at exactly 9 us + s
        t_end = 9 + s
        knots = [0, 8.5, 8.8, t_end - 0.3, t_end - 0.2, t_end - 0.1, t_end + 0.1, 40]
        error = np.interp(time, np.array(knots) * 1e-6, [0.3, 0.3, 0, 0, -0.03, -0.024, 0, 0])
        write(
            d, f"powerup_{point}.txt", ("time", time), ("v(avdd)", avdd),
            ("v(src)", np.full(time.size, level)), ("v(out)", level + error),
        )
        expected[f"settle_{point}_us"] = s
    expected["settle_us"] = max(settle)
    return expected


def make_latch(d):
    time = np.linspace(0, 10e-6, 1074)  # 5 us falls between samples
    iswn = np.interp(time, [0, 1e-6, 4e-6, 6e-6, 10e-6], [11.5e-6, 8e-6, 2e-6, 0.5e-6, 0.1e-6])
    iswp = np.interp(time, [0, 2e-6, 10e-6], [11.4e-6, 9e-6, 9.8e-6])
    out = np.interp(time, [0, 3e-6], [3.3, 1.65])
    write(d, "latch.txt", ("time", time), ("iswn", iswn), ("iswp", iswp), ("v(out)", out))
    return {"iswn_start_ua": 11.5, "iswn_ua": 1.25, "iswp_ua": 9.3}


def make_inputgm(d, reverse=False):
    expected = make_states(d, ["state_plus.txt", "state_minus.txt"], peak=1 if reverse else 0, rows=4)
    vcm = np.round(np.arange(0.05, 3.25 + 1e-9, 0.01), 10)
    gm = -np.interp(vcm, [0.05, 3.25], [100e-6, 125e-6])  # i(Vs1) runs negative
    if reverse:
        gm = gm[::-1]
    write(d, "gm.txt", ("v-sweep", vcm), ("gm", gm))
    expected.update(gm_min_us=100.0, gm_max_us=125.0, gm_ratio=1.25)

    # pair drains: 5 uA a device at VDD/2 (3.3 V here), gm 50 uS (n) and 45 uS (p);
    # at its own rail each carries 20 uA with gm rising as the current to 0.6 and 0.55
    current = np.interp(vcm, [0.05, 1.65, 3.25], [0.5e-6, 5e-6, 20e-6])
    gm_n = 50e-6 * (current / 5e-6) ** 0.6
    gm_p = 45e-6 * (current[::-1] / 5e-6) ** 0.55
    for name, step in (("pairs_plus.txt", 0.5e-3), ("pairs_minus.txt", -0.5e-3)):
        write(d, name, ("v-sweep", vcm), ("in1", current + gm_n / 2 * step), ("in2", current - gm_n / 2 * step),
              ("ip1", current[::-1] - gm_p / 2 * step), ("ip2", current[::-1] + gm_p / 2 * step))
    expected.update(gm_id_n_mid=10.0, alpha_n=0.6, gm_id_p_mid=9.0, alpha_p=0.55)
    return expected


STAGE_POINTS = ("low", "nswitch", "mid", "pswitch", "high")


def make_stage(d, reverse=False):
    names = ["state_mirror.txt", "state_plus.txt", "state_minus.txt"]
    names += [f"state_{point}.txt" for point in STAGE_POINTS]
    expected = make_states(d, names, peak=7 if reverse else 0)
    # the highest unity-gain frequency at a switch peak, not at a rail or the middle
    gbw = (16e6, 16.9e6, 14e6, 15.2e6, 15e6)
    if reverse:
        gbw = gbw[::-1]
    freq = ac_grid(40, 1e3, 1e10)
    write(d, "mirror.txt", ("frequency", freq), ("h", 0.915 / (1 + 1j * freq / 90e6)))
    for point, fc in zip(STAGE_POINTS, gbw):
        write_loop(d, f"loop_{point}.txt", fc, 75)
    expected.update(mirror_pole_mhz=90.0, gbw_max_mhz=16.9, pole_ratio=90 / 16.9)
    return expected


def make_copy(d, reverse=False):
    pin = np.round(np.arange(0.5, 2.5 + 1e-9, 0.01), 10)
    itn = np.full(pin.size, 1.0e-6)
    itp = np.full(pin.size, 0.97e-6)
    # the n copy 3 % low at the low end of the pin, the p copy 1 % high at the top
    icn = itn * np.interp(pin, [0.5, 1.0], [0.97, 0.99])
    icp = itp * np.interp(pin, [2.0, 2.5], [1.0, 1.01])
    errors = {"n": 3.0, "p": 1.0}
    # copies off: leakage rising with the pin, the p side reaching 7 pA
    off_n = np.interp(pin, [0.5, 2.5], [1e-12, 4e-12])
    off_p = -np.interp(pin, [0.5, 2.5], [2e-12, 7e-12])
    if reverse:
        icn, icp, itn, itp = icp, icn, itp, itn
        off_n, off_p = off_p, off_n
        errors = {"n": 1.0, "p": 3.0}

    # one point with both switches part on, in the first sweep or, reversed, the second
    iswn = np.interp(pin, [0.5, 2.5], [2e-11, 3e-11])
    iswp = np.full(pin.size, 9.6e-6)
    part_on = iswn.copy(), iswp.copy()
    part_on[0][100], part_on[1][100] = 0.5e-6, 0.3e-6
    on, off = (part_on, (iswn, iswp)) if not reverse else ((iswn, iswp), part_on)
    write(d, "copy.txt", ("v-sweep", pin), ("icn", icn), ("icp", icp), ("itn", itn), ("itp", itp),
          ("iswn", on[0]), ("iswp", on[1]))
    write(d, "copy_off.txt", ("v-sweep", pin), ("icn", off_n), ("icp", off_p),
          ("iswn", off[0]), ("iswp", off[1]))

    expected = {"switch_state_ua": 0.3}
    for side, current, unit in (("n", icn, itn), ("p", icp, itp)):
        expected[f"copy_{side}_err_pct"] = errors[side]
        expected[f"copy_{side}_low_ua"] = current[0] * 1e6
        expected[f"copy_{side}_high_ua"] = current[-1] * 1e6
        expected[f"tail_{side}_ua"] = unit[0] * 1e7
    expected["copy_off_na"] = 0.007
    return expected


def make_method(d, loop_freq=None):
    expected = make_states(d, ["state_follower.txt", "state_loop.txt"], peak=1)
    freq = ac_grid(40, 1e3, 1e9)
    # follower: second order, zeta 0.5, its peak on the 10 MHz sample
    zeta = 0.5
    f0 = 10e6 / math.sqrt(1 - 2 * zeta**2)
    s = 1j * freq / f0
    write(d, "follower.txt", ("frequency", freq), ("h", 1 / (1 + 2 * zeta * s + s * s)))
    # broken loop: one pole, T/(1+T) has its pole at p1 (1 + a0)
    a0, p1 = 1e4, 1.7e3
    loop_freq = freq if loop_freq is None else loop_freq
    write(d, "loop.txt", ("frequency", loop_freq), ("t", a0 / (1 + 1j * loop_freq / p1)))
    bw = f0 * math.sqrt(1 - 2 * zeta**2 + math.sqrt((1 - 2 * zeta**2) ** 2 + 1))
    bw_loop = p1 * (1 + a0)
    peak = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta**2))
    peak_loop = 20 * math.log10(a0 / (1 + a0))
    expected.update(
        bw_follower_mhz=bw / 1e6,
        bw_loop_mhz=bw_loop / 1e6,
        bw_diff_pct=(bw / bw_loop - 1) * 100,
        peak_follower_db=peak,
        peak_loop_db=peak_loop,
        peak_diff_db=peak - peak_loop,
    )
    return expected


FOLLOWER_LEVELS = ("bottom", "low", "mid", "high", "top")

# single-pole bandwidths of the follower; the least inside 0.15 V to VDD-0.15 V
# is at one end of that range and above both rail levels
FOLLOWER_POLES = {"bottom": 6.4e6, "low": 11e6, "mid": 13e6, "high": 9.5e6, "top": 7.4e6}


def make_follower(d, reverse=False):
    expected = make_states(d, [f"state_{point}.txt" for point in FOLLOWER_LEVELS], peak=4 if reverse else 1)
    freq = ac_grid(40, 1e3, 1e9)
    poles = dict(FOLLOWER_POLES)
    if reverse:
        poles = dict(zip(poles, list(poles.values())[::-1]))
    for point, pole in poles.items():
        write(d, f"follower_{point}.txt", ("frequency", freq), ("h", 1 / (1 + 1j * freq / pole)))
        expected[f"bw_{point}_mhz"] = pole / 1e6
    expected["bw_min_mhz"] = min(poles["low"], poles["mid"], poles["high"]) / 1e6
    return expected


def make_step(d, vdd=3.3):
    time = np.round(np.arange(0, 17e-6 + 1e-12, 1e-9), 15)
    low, high = 0.15, vdd - 0.15
    source = np.interp(time, [0, 1e-6, 1.001e-6, 6e-6, 6.001e-6, 11e-6, 11.001e-6,
                              14e-6, 14.001e-6, 17e-6],
                       [low, low, high, high, low, low, vdd / 2, vdd / 2, vdd / 2 + 0.1,
                        vdd / 2 + 0.1])
    out = np.full(time.size, low)
    band = vdd / 2 ** 13
    expected = {}
    tail, tau = 10e-3, 50e-9

    # linear slew, then a small exponential tail that sets the settling time
    for name, start, begin, end, rate in (("rise", 1e-6, low, high, 20e6),
                                          ("fall", 6e-6, high, low, 12e6)):
        stop = start + 5e-6
        sign = 1 if end > begin else -1
        reached = start + abs(end - begin) / rate
        window = (time >= start) & (time < stop)
        ramp = begin + sign * rate * (time[window] - start)
        settled = end - sign * tail * np.exp(-(time[window] - reached) / tau)
        out[window] = np.where(time[window] < reached, ramp, settled)
        expected[f"slew_{name}_v_us"] = rate / 1e6
        expected[f"settle_{name}_ns"] = (reached - start + tau * math.log(tail / band)) * 1e9
    out[(time > 11.0005e-6) & (time < 14e-6)] = vdd / 2

    # second-order small step with a known overshoot
    height, alpha, omega = 0.1, 2e7, 1e8
    window = time >= 14e-6
    elapsed = time[window] - 14e-6
    decay = np.exp(-alpha * elapsed)
    out[window] = vdd / 2 + height * (1 - decay * (np.cos(omega * elapsed)
                                                  + alpha / omega * np.sin(omega * elapsed)))
    expected["settle_small_ns"] = None
    expected["overshoot_small_pct"] = math.exp(-alpha * math.pi / omega) * 100
    write(d, "step.txt", ("time", time), ("v(src)", source), ("v(out)", out))
    return expected


def noise_density(freq, white, corner):
    return white * np.sqrt(1 + corner / freq)


NOISE = {"low": (20e-9, 1e4), "mid": (30e-9, 3e4), "high": (25e-9, 2e4)}


def make_noise(d):
    freq = ac_grid(20, 1, 1e8)
    expected = {}
    for point, (white, corner) in NOISE.items():
        density = noise_density(freq, white, corner)
        write(d, f"noise_{point}.txt", ("frequency", freq), ("inoise_spectrum", density),
              ("onoise_spectrum", density))
        for name, value in (("1k", 1e3), ("100k", 1e5), ("1m", 1e6)):
            expected[f"en_{point}_{name}_nv"] = noise_density(value, white, corner) * 1e9
    return expected


REJECTION = {"psrr_pos": (1e-3, 1e5), "psrr_neg": (3e-3, 2e4), "cmrr": (1e-5, 1e6)}


def make_psrr(d):
    freq = ac_grid(20, 10, 1e8)
    expected = {}
    for name, (level, pole) in REJECTION.items():
        write(d, f"{name}.txt", ("frequency", freq), ("h", level * (1 + 1j * freq / pole)))
        for label, value in (("dc", 10.0), ("100k", 1e5), ("1m", 1e6)):
            gain = level * math.hypot(1, value / pole)
            expected[f"{name}_{label}_db"] = -20 * math.log10(gain)
    return expected


def make_swing(d, vdd=3.3, low=0.1, high=3.18, knee=0.1):
    """Gain of -1 from low to high, then a tanh approach to each rail over knee."""
    source = np.round(np.arange(-0.5, vdd + 0.5 + 1e-9, 5e-3), 10)
    ideal = vdd - source
    out = np.clip(ideal, low, high)
    below = ideal < low
    above = ideal > high
    out[below] = low - knee * np.tanh((low - ideal[below]) / knee)
    out[above] = high + knee * np.tanh((ideal[above] - high) / knee)
    write(d, "swing.txt", ("v-sweep", source), ("v(src)", source), ("v(out)", out))

    # the slope of the tanh falls to the kept share of its gain at this distance past the corner
    reach = knee * math.sqrt(1 - post.SWING_GAIN_SHARE)
    return {"swing_low_v": low - reach, "swing_high_v": high + reach}


def make_modes(d, vcm=1.65, peak=10.5e-6, sequence="reduced"):
    """A run of the modes sequence with known levels in every code."""
    from kunra.stimulus import SEQUENCES, changes, end_of
    steps = changes(SEQUENCES[sequence])
    time = np.round(np.arange(0, end_of(SEQUENCES[sequence]) + 1e-12, 20e-9), 12)
    idd = np.full(time.size, 240e-6)
    iatest = np.full(time.size, 2e-12)
    iswn = np.zeros(time.size)
    iswp = np.zeros(time.size)
    inpair = np.full(time.size, 10e-6)
    ippair = np.full(time.size, 10e-6)
    out = np.full(time.size, vcm)
    lines = {line: np.zeros(time.size) for line in ("n_only", "p_only", "p_copy", "n_copy")}
    supply = {"000": 240e-6, "001": 280e-6, "010": 275e-6, "011": 241e-6, "100": 242e-6,
              "101": 240e-6, "110": 240e-6, "111": 240e-6}
    # the register comes up from tm_rst_n high in code 001 with the p copy line also high
    random_lines = {"n_only": 1.2, "p_copy": 1.2}
    for name, code, moment, judged, settled in steps:
        after = time >= moment
        if code == "random":
            code = "001"
            for line, value in random_lines.items():
                lines[line][after] = value
        idd[after] = supply[code]
        copy = {"011": 0.97e-6, "100": -1.01e-6}.get(code, 3e-12)
        if name == "dvdd_reset_high":
            copy = 0.98e-6
        iatest[after] = copy
        iswn[after] = 10e-6 if code == "010" else 0.2e-9
        iswp[after] = 9.8e-6 if code == "001" else 0.1e-9
        inpair[after] = {"001": 39e-6, "010": 0.3e-6}.get(code, 10e-6)
        ippair[after] = {"001": 0.2e-6, "010": 38e-6}.get(code, 10e-6)
        out[after] = vcm + {"001": 2e-3, "010": -3e-3}.get(code, 1e-3)

    # a supply step 5 us after one change, still 1 % off its settled value
    name, code, moment, judged, settled = steps[3]
    idd[(time >= judged - 0.2e-6) & (time <= judged + 0.2e-6)] *= 1.01
    iswp[np.argmin(np.abs(time - steps[4][2] - 0.05e-6))] = peak
    # the clamp conducts 0.3 nA once, during start-up
    iclamp = np.full(time.size, -1e-14)
    iclamp[np.argmin(np.abs(time - 1.5e-6))] = 0.3e-9
    write(d, "modes.txt", ("time", time), ("idd", idd), ("iatest", iatest), ("iswn", iswn),
          ("iswp", iswp), ("inpair", inpair), ("ippair", ippair), ("iclamp", iclamp),
          ("v(src)", np.full(time.size, vcm)), ("v(out)", out), ("v(dvdd)", np.full(time.size, 1.2)),
          *[(f"v({line})", wave) for line, wave in lines.items()])
    expected = {"clamp_max_na": 0.3, "switch_peak_ua": peak * 1e6}
    for name, code, *_ in steps:
        if code == "random":
            expected.update(reset_high_lines=5, reset_high_peak_ua=9.8,
                            reset_high_atest_error_ua=0.02)
        expected[f"idd_{name}_ua"] = supply["001" if code == "random" else code] * 1e6
    window_low = vcm <= 1.6
    window_high = vcm >= 1.5
    working = [39.0] * (2 * window_high) + [38.0] * window_low
    starved = [0.2] * (2 * window_high) + [0.3] * window_low
    errors = [1.0] + [2.0] * window_high + [3.0] * window_low
    expected.update({
        "switch_state_ua": 0.0002,
        "idd_step_pct": 1.0,
        "dvdd_absent_idd_pct": 0.0,
        "working_pair_min_ua": min(working),
        "starved_pair_max_ua": max(starved),
        "follow_err_max_mv": max(errors),
        "atest_p_copy_ua": 0.97,
        "atest_n_copy_ua": -1.01,
        "atest_off_na": 0.003,
    })
    return expected


def make_modes_low(d):
    return make_modes(d, 0.05)


def make_modes_mid(d):
    return make_modes(d, 1.65)


def make_modes_high(d):
    return make_modes(d, 3.25)


def make_testpin(d, p_error=0.02, n_error=-0.03):
    time = np.round(np.arange(0, 50e-6 + 1e-12, 0.05e-6), 12)
    points = [(0, 1.5), (15e-6, 1.5), (15.1e-6, 0.5), (18e-6, 0.5), (18.1e-6, 1.0), (21e-6, 1.0),
              (21.1e-6, 1.5), (24e-6, 1.5), (24.1e-6, 2.0), (27e-6, 2.0), (27.1e-6, 2.5),
              (35e-6, 2.5), (35.1e-6, 0.5), (38e-6, 0.5), (38.1e-6, 1.0), (41e-6, 1.0),
              (41.1e-6, 1.5), (44e-6, 1.5), (44.1e-6, 2.0), (47e-6, 2.0), (47.1e-6, 2.5),
              (50e-6, 2.5)]
    level = np.interp(time, *zip(*points))
    itp = np.full(time.size, 0.97e-6)
    itn = np.full(time.size, 1.01e-6)

    # the copy error grows with the pin, largest at 2.5 V
    pin = np.zeros(time.size)
    p_code = (time > 10.4e-6) & (time < 30.4e-6)
    n_code = time >= 30.4e-6
    pin[p_code] = itp[p_code] * (1 + p_error * level[p_code] / 2.5)
    pin[n_code] = -itn[n_code] * (1 + n_error * level[n_code] / 2.5)
    write(d, "testpin.txt", ("time", time), ("ipin", pin), ("itn", itn), ("itp", itp),
          ("iswn", np.full(time.size, 1e-12)), ("iswp", np.full(time.size, 2e-12)),
          ("iclamp", np.full(time.size, -2e-14)), ("v(atest)", level))
    return {"switch_state_ua": 1e-6,
            "clamp_max_na": 2e-5,
            "copy_p_ua": 0.97 * (1 + p_error * 0.6),
            "copy_n_ua": 1.01 * (1 + n_error * 0.6),
            "copy_err_pct": max(abs(p_error), abs(n_error)) * 100}


MAKERS = {
    "loop": make_loop,
    "cmsweep": make_cmsweep,
    "dcgain": make_dcgain,
    "offset": make_offset,
    "track": make_track,
    "idd": make_idd,
    "ramp": make_ramp,
    "powerup": make_powerup,
    "latch": make_latch,
    "stage": make_stage,
    "inputgm": make_inputgm,
    "shifted": make_switch,
    "copy": make_copy,
    "method": make_method,
    "follower": make_follower,
    "step": make_step,
    "noise": make_noise,
    "psrr": make_psrr,
    "swing": make_swing,
    "modes_low": make_modes_low,
    "modes_mid": make_modes_mid,
    "modes_high": make_modes_high,
    "testpin": make_testpin,
}


# the benches

@pytest.mark.parametrize("reverse", [False, True])
def test_loop(run_dir, capsys, reverse):
    gbw, pm = (16e6, 14e6, 15e6), (78, 79, 81)
    if reverse:
        gbw, pm = gbw[::-1], pm[::-1]
    expected = make_loop(run_dir, gbw, pm, peak=2 if reverse else 0)
    post.loop()
    loose = {name: PM if name.startswith("pm") else GBW for name in expected}
    check(figures(capsys), expected, loose=loose)


def test_loop_needs_phase(run_dir):
    freq = ac_grid(40, 1e3, 1e9)
    make_loop(run_dir)
    write(run_dir, "loop_mid.txt", ("frequency", freq), ("t", np.abs(loop_gain(freq, 14e6, 79))))
    with pytest.raises(ValueError, match="complex"):
        post.loop()


@pytest.mark.parametrize("prefix", ["", "shifted_"])
def test_switch_figures(run_dir, capsys, prefix):
    expected = make_switch(run_dir)
    del expected["switch_state_ua"]
    post.switch_figures(prefix)
    check(figures(capsys), {prefix + k: v for k, v in expected.items()})


def test_switch_figures_p_switch_never_takes_over(run_dir):
    make_switch(run_dir, g_top=0.4)
    with pytest.raises(ValueError, match="never crosses 0.5"):
        post.switch_figures()


def test_switch_figures_share_out_of_range(run_dir):
    make_switch(run_dir)
    data = read_wrdata(run_dir / "switch.txt")
    data["iswn"] = 2 * data["itn"]
    write(run_dir, "switch.txt", *[(name, data[name]) for name in
                                  ("v-sweep", "iswn", "iswp", "itn", "itp", "inpair", "ippair")])
    with pytest.raises(ValueError, match="outside 0..1"):
        post.switch_figures()


def test_shifted_is_switch_figures(run_dir, capsys):
    expected = make_switch(run_dir)
    post.shifted()
    check(figures(capsys), expected)


@pytest.mark.parametrize("reverse", [False, True])
def test_cmsweep(run_dir, capsys, reverse):
    expected = make_cmsweep(run_dir, reverse)
    post.cmsweep()
    loose = dict(gbw_ratio=GBW, gbw_min_mhz=GBW, gbw_max_mhz=GBW, pm_min_deg=PM)
    check(figures(capsys), expected, loose=loose)


@pytest.mark.parametrize("reverse", [False, True])
def test_dcgain(run_dir, capsys, reverse):
    expected = make_dcgain(run_dir, reverse)
    post.dcgain()
    check(figures(capsys), expected)


@pytest.mark.parametrize("peak", [0, 2])
def test_offset(run_dir, capsys, peak):
    expected = make_offset(run_dir, peak)
    post.offset()
    check(figures(capsys), expected)


def test_state_needs_both_switches(run_dir):
    make_offset(run_dir)
    write(run_dir, "state.txt", ("avdd", [3.3]), ("iswn", [1e-11]))
    with pytest.raises(ValueError, match="missing vector"):
        post.offset()


@pytest.mark.parametrize("peak", ["first", "last"])
def test_track(run_dir, capsys, monkeypatch, peak):
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    expected = make_track(run_dir, peak, vdd=3.0)
    post.track()
    check(figures(capsys), expected)


@pytest.mark.parametrize("levels", [(250e-6, 230e-6, 240e-6), (240e-6, 230e-6, 250e-6)])
def test_idd(run_dir, capsys, levels):
    expected = make_idd(run_dir, levels)
    post.idd()
    check(figures(capsys), expected)


@pytest.mark.parametrize("peak_at", [22e-6, 198e-6])  # inputs 0.198 V and 3.102 V
def test_ramp(run_dir, capsys, peak_at):
    expected = make_ramp(run_dir, peak_at)
    post.ramp()
    check(figures(capsys), expected)


@pytest.mark.parametrize("settle", [(3.0, 0.5, 2.0), (2.0, 0.5, 3.0)])
def test_powerup(run_dir, capsys, monkeypatch, settle):
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    expected = make_powerup(run_dir, settle, vdd=3.0)
    post.powerup()
    check(figures(capsys), expected)


def test_powerup_supply_short(run_dir, monkeypatch):
    # avdd ramps to 3.0 V, never 90 % of the 3.6 V the run is for
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    make_powerup(run_dir, vdd=3.0)
    with pytest.raises(ValueError, match="no rising crossing"):
        post.powerup()


def test_latch(run_dir, capsys):
    expected = make_latch(run_dir)
    post.latch()
    check(figures(capsys), expected)


@pytest.mark.parametrize("reverse", [False, True])
def test_inputgm(run_dir, capsys, reverse):
    expected = make_inputgm(run_dir, reverse)
    post.inputgm()
    check(figures(capsys), expected)


@pytest.mark.parametrize("reverse", [False, True])
def test_stage(run_dir, capsys, reverse):
    expected = make_stage(run_dir, reverse)
    post.stage()
    loose = dict(mirror_pole_mhz=GBW, gbw_max_mhz=GBW, pole_ratio=GBW)
    check(figures(capsys), expected, loose=loose)


@pytest.mark.parametrize("reverse", [False, True])
def test_copy(run_dir, capsys, reverse):
    expected = make_copy(run_dir, reverse)
    post.copy()
    check(figures(capsys), expected)


def test_copy_reversed_sense(run_dir):
    make_copy(run_dir)
    data = read_wrdata(run_dir / "copy.txt")
    data["itp"] = -data["itp"]
    write(run_dir, "copy.txt", *[(name, data[name]) for name in
                                ("v-sweep", "icn", "icp", "itn", "itp", "iswn", "iswp")])
    with pytest.raises(ValueError, match="not positive"):
        post.copy()


def test_method(run_dir, capsys):
    expected = make_method(run_dir)
    post.method()
    # the peaks fall on samples, so only the bandwidths carry interpolation
    peak = {"abs": 1e-5}
    loose = dict(bw_follower_mhz=GBW, bw_loop_mhz=GBW, bw_diff_pct={"abs": 0.02},
                 peak_follower_db=peak, peak_loop_db=peak, peak_diff_db=peak)
    check(figures(capsys), expected, loose=loose)


def test_method_frequency_mismatch(run_dir):
    make_method(run_dir, loop_freq=ac_grid(20, 1e3, 1e9))
    with pytest.raises(ValueError, match="different frequencies"):
        post.method()


@pytest.mark.parametrize("reverse", [False, True])
def test_follower(run_dir, capsys, reverse):
    expected = make_follower(run_dir, reverse=reverse)
    post.follower()
    loose = {name: GBW for name in expected if name.startswith("bw_")}
    check(figures(capsys), expected, loose=loose)


@pytest.mark.parametrize("point", FOLLOWER_LEVELS)
def test_follower_level_missing(run_dir, point):
    make_follower(run_dir)
    (run_dir / f"follower_{point}.txt").unlink()
    with pytest.raises(FileNotFoundError, match=f"follower_{point}"):
        post.follower()


@pytest.mark.parametrize("point", FOLLOWER_LEVELS)
def test_follower_level_state_missing(run_dir, point):
    make_follower(run_dir)
    (run_dir / f"state_{point}.txt").unlink()
    with pytest.raises(FileNotFoundError, match=f"state_{point}"):
        post.follower()


def test_follower_level_never_falls(run_dir):
    # a sweep that ends above the -3 dB point gives no bandwidth, never a zero
    make_follower(run_dir)
    freq = ac_grid(40, 1e3, 1e6)
    write(run_dir, "follower_top.txt", ("frequency", freq), ("h", 1 / (1 + 1j * freq / 7.4e6)))
    with pytest.raises(ValueError, match="never falls 3 dB"):
        post.follower()


# broken inputs

def test_step(run_dir, capsys):
    expected = make_step(run_dir)
    post.step()
    got = figures(capsys)
    assert list(got) == list(expected)
    for name, value in expected.items():
        if value is not None:
            assert got[name] == pytest.approx(value, rel=1e-2), name

    # the envelope of the small step falls to 1e-3 within one period of its settling
    envelope = math.log(1000 * math.hypot(1, 0.2)) / 2e7 * 1e9
    assert envelope - 2 * math.pi / 1e8 * 1e9 <= got["settle_small_ns"] <= envelope


def test_edge_slew(run_dir):
    expected = make_step(run_dir)
    data = read_wrdata(run_dir / "step.txt")
    rates = post.edge_slew(data["time"], data["v(out)"], 3.3)
    assert list(rates) == ["rise", "fall"]
    assert rates["rise"] / 1e6 == pytest.approx(expected["slew_rise_v_us"], rel=1e-2)
    assert rates["fall"] / 1e6 == pytest.approx(expected["slew_fall_v_us"], rel=1e-2)


def test_edge_slew_stalled(run_dir):
    # an output that stops at mid-supply never reaches the 80 % point
    make_step(run_dir)
    data = read_wrdata(run_dir / "step.txt")
    with pytest.raises(ValueError, match="no rising crossing"):
        post.edge_slew(data["time"], np.minimum(data["v(out)"], 1.65), 3.3)


def test_step_small_edge_down(run_dir):
    make_step(run_dir)
    path = run_dir / "step.txt"
    data = read_wrdata(path)
    time, out = data["time"], data["v(out)"]
    out = np.where(time >= 14e-6, 3.3 - out, out)
    write(run_dir, "step.txt", ("time", time), ("v(src)", data["v(src)"]), ("v(out)", out))
    with pytest.raises(ValueError):
        post.step()


def test_noise(run_dir, capsys):
    expected = make_noise(run_dir)
    post.noise()
    check(figures(capsys), expected, rel=1e-3)


def test_psrr(run_dir, capsys):
    expected = make_psrr(run_dir)
    post.psrr()
    check(figures(capsys), expected, rel=1e-3)


# the slope is a central difference over 5 mV input steps, so the ends are found
# within a step and a half
SWING = {"abs": 7.5e-3}


@pytest.mark.parametrize("low, high", [(0.1, 3.18), (0.3, 2.9)])
def test_swing(run_dir, capsys, low, high):
    expected = make_swing(run_dir, low=low, high=high)
    post.swing()
    check(figures(capsys), expected, loose={name: SWING for name in expected})


def test_swing_kink(run_dir, capsys):
    # a flat step in the transfer ends the range although the gain returns beyond it
    make_swing(run_dir)
    data = read_wrdata(run_dir / "swing.txt")
    source, out = data["v(src)"], data["v(out)"].copy()
    flat = (source > 2.5) & (source < 2.52)
    out[flat] = out[np.flatnonzero(flat)[0]]
    out[source >= 2.52] += 0.02
    write(run_dir, "swing.txt", ("v-sweep", source), ("v(src)", source), ("v(out)", out))
    post.swing()
    got = figures(capsys)
    assert got["swing_low_v"] == pytest.approx(3.3 - 2.5, **SWING)


def test_swing_dead_output(run_dir):
    make_swing(run_dir)
    source = np.round(np.arange(-0.5, 3.8 + 1e-9, 5e-3), 10)
    write(run_dir, "swing.txt", ("v-sweep", source), ("v(src)", source),
          ("v(out)", np.zeros(source.size)))
    with pytest.raises(ValueError):
        post.swing()


@pytest.mark.parametrize("bench, vcm", [("modes_low", 0.05), ("modes_mid", 1.65),
                                        ("modes_high", 3.25)])
def test_modes(run_dir, capsys, bench, vcm):
    expected = make_modes(run_dir, vcm)
    post.BENCHES[bench]()
    check(figures(capsys), expected, rel=1e-3,
          loose={"switch_state_ua": {"rel": 1e-2}, "atest_off_na": {"rel": 1e-2}})


def rewrite(d, **columns):
    data = read_wrdata(d / "modes.txt")
    data.update(columns)
    write(d, "modes.txt", *data.items())
    return data


def test_modes_peak_at_either_switch(run_dir, capsys):
    make_modes(run_dir, 1.65)
    data = read_wrdata(run_dir / "modes.txt")
    rewrite(run_dir, iswn=data["iswp"], iswp=data["iswn"])
    post.modes_mid()
    assert figures(capsys)["switch_peak_ua"] == pytest.approx(10.5)


# a switch path running high while avdd and the reference ramp up is no code
# change, but dvdd rises at 6 us and the switch paths are judged from 5 us
@pytest.mark.parametrize("start, stop, level, expected", [(0.5e-6, 4.5e-6, 30e-6, 10.5),
                                                          (5.2e-6, 5.4e-6, 12e-6, 12.0)])
def test_modes_peak_window(run_dir, capsys, start, stop, level, expected):
    make_modes(run_dir, 1.65)
    data = read_wrdata(run_dir / "modes.txt")
    iswn = np.where((data["time"] > start) & (data["time"] < stop), level, data["iswn"])
    rewrite(run_dir, iswn=iswn)
    post.modes_mid()
    assert figures(capsys)["switch_peak_ua"] == pytest.approx(expected)


def test_modes_mode_kept_without_dvdd(run_dir, capsys):
    from kunra.stimulus import REDUCED, changes
    make_modes(run_dir, 1.65)
    data = read_wrdata(run_dir / "modes.txt")
    absent = [moment for name, _, moment, *_ in changes(REDUCED) if name == "dvdd_absent"][0]
    again = [moment for name, _, moment, *_ in changes(REDUCED) if name == "dvdd_reset_high"][0]
    idd = np.where((data["time"] >= absent) & (data["time"] < again), 280e-6, data["idd"])
    rewrite(run_dir, idd=idd)
    post.modes_mid()
    assert figures(capsys)["dvdd_absent_idd_pct"] == pytest.approx(100 * (280 / 240 - 1), rel=1e-4)


def test_modes_reset_high_decoded(run_dir, capsys):
    # both single-pair lines high decode to normal mode, so neither pair is judged starved
    make_modes(run_dir, 1.65)
    data = read_wrdata(run_dir / "modes.txt")
    from kunra.stimulus import REDUCED, changes
    again = [moment for name, _, moment, *_ in changes(REDUCED) if name == "dvdd_reset_high"][0]
    p_only = np.where(data["time"] >= again, 1.2, data["v(p_only)"])
    ippair = np.where(data["time"] >= again, 5e-6, data["ippair"])
    rewrite(run_dir, ippair=ippair, **{"v(p_only)": p_only})
    post.modes_mid()
    found = figures(capsys)
    assert found["reset_high_lines"] == 7
    assert found["starved_pair_max_ua"] == pytest.approx(0.2, rel=1e-3)


def test_modes_missing_clamp(run_dir):
    make_modes(run_dir, 1.65)
    data = read_wrdata(run_dir / "modes.txt")
    del data["iclamp"]
    write(run_dir, "modes.txt", *data.items())
    with pytest.raises(ValueError):
        post.modes_mid()


def test_matrix_copy_worst_visit(run_dir, capsys):
    # the second visit to 011 reads 8 % low and stands for both
    from kunra.stimulus import SEQUENCES, changes
    make_modes(run_dir, 1.65, sequence="matrix")
    data = read_wrdata(run_dir / "modes.txt")
    visits = [(moment, settled) for name, code, moment, judged, settled
              in changes(SEQUENCES["matrix"]) if code == "011"]
    assert len(visits) > 1
    start, end = visits[1]
    iatest = np.where((data["time"] >= start) & (data["time"] <= end + 0.2e-6), 0.92e-6,
                      data["iatest"])
    rewrite(run_dir, iatest=iatest)
    post.matrix_mid()
    assert figures(capsys)["atest_p_copy_ua"] == pytest.approx(0.92, rel=1e-3)


def test_modes_short_run(run_dir):
    make_modes(run_dir, 1.65)
    path = run_dir / "modes.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        post.modes_mid()


@pytest.mark.parametrize("errors", [(0.02, -0.03), (-0.04, 0.01)])
def test_testpin(run_dir, capsys, errors):
    expected = make_testpin(run_dir, *errors)
    post.testpin()
    check(figures(capsys), expected, rel=1e-3)


def test_testpin_pin_not_held(run_dir):
    make_testpin(run_dir)
    data = read_wrdata(run_dir / "testpin.txt")
    names = ["time", "ipin", "itn", "itp", "iswn", "iswp", "iclamp"]
    write(run_dir, "testpin.txt", *[(name, data[name]) for name in names],
          ("v(atest)", np.full(data["time"].size, 1.5)))
    with pytest.raises(ValueError, match="pin is not at"):
        post.testpin()


BROKEN = [
    ("loop", "loop_high.txt", "t"),
    ("loop", "state_mid.txt", "iswp"),
    ("offset", "state.txt", "iswn"),
    ("cmsweep", "state_40.txt", "iswn"),
    ("dcgain", "state_0.txt", "iswp"),
    ("track", "track.txt", "iswn"),
    ("stage", "state_mirror.txt", "iswn"),
    ("inputgm", "gm.txt", "gm"),
    ("inputgm", "state_minus.txt", "iswp"),
    ("inputgm", "pairs_minus.txt", "ip2"),
    ("method", "state_loop.txt", "iswp"),
    ("follower", "state_top.txt", "iswn"),
    ("cmsweep", "cm_63.txt", "t"),
    ("cmsweep", "switch.txt", "itp"),
    ("dcgain", "gain_31.txt", "t"),
    ("track", "track.txt", "v(out)"),
    ("idd", "idd.txt", "idd"),
    ("ramp", "ramp.txt", "v(src)"),
    ("powerup", "powerup_high.txt", "v(avdd)"),
    ("latch", "latch.txt", "iswp"),
    ("stage", "mirror.txt", "h"),
    ("stage", "loop_mid.txt", "t"),
    ("stage", "loop_nswitch.txt", "t"),
    ("stage", "state_minus.txt", "iswp"),
    ("shifted", "switch.txt", "ippair"),
    ("copy", "copy.txt", "icp"),
    ("copy", "copy_off.txt", "icn"),
    ("method", "follower.txt", "h"),
    ("method", "loop.txt", "t"),
    ("follower", "follower_bottom.txt", "h"),
    ("follower", "follower_high.txt", "h"),
    ("step", "step.txt", "v(out)"),
    ("noise", "noise_mid.txt", "inoise_spectrum"),
    ("psrr", "cmrr.txt", "h"),
    ("swing", "swing.txt", "v(src)"),
    ("swing", "swing.txt", "v(out)"),
    ("modes_mid", "modes.txt", "iatest"),
    ("testpin", "testpin.txt", "ipin"),
]
BROKEN_IDS = [f"{bench}-{name}" for bench, name, _ in BROKEN]


def make(bench, directory):
    MAKERS[bench](directory)
    return post.BENCHES[bench]


@pytest.mark.parametrize("bench, name, vector", BROKEN, ids=BROKEN_IDS)
def test_missing_file(run_dir, bench, name, vector):
    function = make(bench, run_dir)
    (run_dir / name).unlink()
    with pytest.raises(FileNotFoundError):
        function()


@pytest.mark.parametrize("bench, name, vector", BROKEN, ids=BROKEN_IDS)
def test_missing_vector(run_dir, bench, name, vector):
    function = make(bench, run_dir)
    path = run_dir / name
    header, rest = path.read_text().split("\n", 1)
    header = " ".join(vector + "x" if field == vector else field for field in header.split())
    path.write_text(header + "\n" + rest)
    with pytest.raises(ValueError, match="missing vector"):
        function()


@pytest.mark.parametrize("bench, name, vector", BROKEN, ids=BROKEN_IDS)
def test_truncated_file(run_dir, bench, name, vector):
    function = make(bench, run_dir)
    path = run_dir / name
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])  # the run stopped mid-row
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="fields where the header"):
        function()


# the figures the sign-off rows read, and the command line

# figures that the decks print themselves
DECK_FIGURES = {
    "loop.gm_rz_mid",
    "offset.vos_low_mv",
    "offset.vos_mid_mv",
    "offset.vos_high_mv",
}


def spec_figures():
    rows = []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    figures = {row["figure"] for row in rows if row["figure"].split(".")[0] in post.BENCHES}
    return sorted(figures - DECK_FIGURES)


@pytest.mark.parametrize("figure", spec_figures())
def test_spec_figures_printed(run_dir, capsys, figure):
    bench, name = figure.split(".")
    make(bench, run_dir)()
    assert name in figures(capsys)


def test_command_line(run_dir):
    # as the sign-off post commands run it, with the environment of the run
    expected = make_idd(run_dir)
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")

    def run(bench):
        command = [sys.executable, "-m", "kunra.post", bench]
        return subprocess.run(command, env=env, cwd=ROOT, capture_output=True, text=True)

    done = run("idd")
    assert done.returncode == 0, done.stderr
    check(parse(done.stdout), expected)
    done = run("nosuch")
    assert done.returncode == 1 and "usage" in done.stderr
