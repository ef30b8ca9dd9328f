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
    return make_states(d, [f"state_{point}.txt" for point in POINTS], peak)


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
    return expected


def make_stage(d, reverse=False):
    names = ["state_mirror.txt"] + [f"state_{point}.txt" for point in POINTS]
    expected = make_states(d, names, peak=3 if reverse else 0)
    gbw = (16.5e6, 14e6, 15e6)
    if reverse:
        gbw = gbw[::-1]
    freq = ac_grid(40, 1e3, 1e10)
    write(d, "mirror.txt", ("frequency", freq), ("h", 0.915 / (1 + 1j * freq / 90e6)))
    for point, fc in zip(POINTS, gbw):
        write_loop(d, f"loop_{point}.txt", fc, 75)
    expected.update(mirror_pole_mhz=90.0, gbw_max_mhz=16.5, pole_ratio=90 / 16.5)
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


def make_follower(d, loop_freq=None):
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
    "follower": make_follower,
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
    write(run_dir, "state_mid.txt", ("avdd", [3.3]), ("iswn", [1e-11]))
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


def test_follower(run_dir, capsys):
    expected = make_follower(run_dir)
    post.follower()
    # the peaks fall on samples, so only the bandwidths carry interpolation
    peak = {"abs": 1e-5}
    loose = dict(bw_follower_mhz=GBW, bw_loop_mhz=GBW, bw_diff_pct={"abs": 0.02},
                 peak_follower_db=peak, peak_loop_db=peak, peak_diff_db=peak)
    check(figures(capsys), expected, loose=loose)


def test_follower_frequency_mismatch(run_dir):
    make_follower(run_dir, loop_freq=ac_grid(20, 1e3, 1e9))
    with pytest.raises(ValueError, match="different frequencies"):
        post.follower()


# broken inputs

BROKEN = [
    ("loop", "loop_high.txt", "t"),
    ("loop", "state_mid.txt", "iswp"),
    ("offset", "state_low.txt", "iswn"),
    ("cmsweep", "state_40.txt", "iswn"),
    ("dcgain", "state_0.txt", "iswp"),
    ("track", "track.txt", "iswn"),
    ("stage", "state_mirror.txt", "iswn"),
    ("inputgm", "gm.txt", "gm"),
    ("inputgm", "state_minus.txt", "iswp"),
    ("follower", "state_loop.txt", "iswp"),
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
    ("shifted", "switch.txt", "ippair"),
    ("copy", "copy.txt", "icp"),
    ("copy", "copy_off.txt", "icn"),
    ("follower", "follower.txt", "h"),
    ("follower", "loop.txt", "t"),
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
