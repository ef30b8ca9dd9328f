import math
from pathlib import Path

import numpy as np
import pytest

from kunra import model
from kunra.measure import slew_rate, unity_gain
from kunra.ngdata import read_wrdata, require
from test_post import make_step, write

CASES = Path(__file__).parent / "cases"
AC_POINTS = np.array([1e3, 1e4, 1e5, 1e6])
POINTS = ("low", "mid", "high")

# gm over common-mode as fitted at tt, in the model's own form
TT_FIT = dict(gm_low=109.25e-6, gm_mid=92.33e-6, gm_high=97.95e-6, center_low=0.997, center_high=2.350,
              width_low=0.0703, width_high=0.0646, bump_low=12.87e-6, bump_high=12.31e-6)


def omega(freq):
    return 2j * math.pi * freq


def rename(path, vector):
    """Rename every column of one vector in the header, as a deck that saved another name leaves it."""
    header, rest = path.read_text().split("\n", 1)
    header = " ".join(field + "x" if field == vector else field for field in header.split())
    path.write_text(header + "\n" + rest)


def garble(path):
    """Cut the last field of the last row, as a run that stopped mid-row leaves it."""
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


# output stage

def make_operating(directory, crossing=0.812, slope=2e-3):
    level = np.round(np.arange(0.3, 1.5 + 1e-9, 1e-3), 10)
    write(directory, "s1.txt", ("v-sweep", level), ("iout", slope * (crossing - level)))


def test_operating_level(tmp_path):
    make_operating(tmp_path)
    assert model.operating_level(tmp_path) == pytest.approx(0.812, abs=1e-9)


def test_operating_level_never_balanced(tmp_path):
    make_operating(tmp_path, crossing=1.8)
    with pytest.raises(ValueError, match="never crosses"):
        model.operating_level(tmp_path)


OUTPUT = dict(gm2=955e-6, r2=120e3, iq=97.3e-6, feedback=1018e-15, gate=183e-15, c2=395e-15,
              knee_low=0.130, knee_high=0.104)


def make_output(directory, supply=3.3, sink_share=1.0, gm2_sign=1, knee_low=0.130, knee_high=0.104):
    stage = OUTPUT
    write(directory, "quiescent.txt", ("vs1#branch", [-4.7e-12]),
          ("isink", [stage["iq"] * sink_share]), ("isource", [stage["iq"]]))

    s = omega(AC_POINTS)
    feedback = s * stage["feedback"]
    write(directory, "y_s1.txt", ("frequency", AC_POINTS),
          ("y11", s * stage["gate"] + feedback), ("y21", gm2_sign * stage["gm2"] - feedback))
    write(directory, "y_out.txt", ("frequency", AC_POINTS),
          ("y12", -feedback), ("y22", 1 / stage["r2"] + s * stage["c2"] + feedback))

    # each device follows tanh from its rail, and the two carry different currents
    out = np.round(np.arange(0, supply + 1e-9, 5e-3), 10)
    isink = 97.4e-6 * np.tanh(out / knee_low)
    isource = 97.3e-6 * np.tanh((supply - out) / knee_high)
    write(directory, "swing.txt", ("v-sweep", out), ("isink", isink), ("isource", isource))


def test_output_stage(tmp_path):
    make_output(tmp_path)
    stage = model.output_stage(tmp_path, 3.3)
    assert list(stage) == list(OUTPUT)
    for name, value in OUTPUT.items():
        assert stage[name] == pytest.approx(value, rel=2e-3), name


def test_output_knees_kept_apart(tmp_path):
    make_output(tmp_path, knee_low=0.104, knee_high=0.130)
    stage = model.output_stage(tmp_path, 3.3)
    assert stage["knee_low"] == pytest.approx(0.104, rel=2e-3)
    assert stage["knee_high"] == pytest.approx(0.130, rel=2e-3)


def test_output_stage_off_its_operating_point(tmp_path):
    make_output(tmp_path, sink_share=1.05)
    with pytest.raises(ValueError, match="operating point"):
        model.output_stage(tmp_path, 3.3)


def test_output_stage_inverted_gain(tmp_path):
    make_output(tmp_path, gm2_sign=-1)
    with pytest.raises(ValueError, match="gm2"):
        model.output_stage(tmp_path, 3.3)


def test_output_stage_no_ac_point(tmp_path):
    make_output(tmp_path)
    s = omega(AC_POINTS[:3])
    write(tmp_path, "y_out.txt", ("frequency", AC_POINTS[:3]), ("y12", -s * 1e-12), ("y22", 1e-5 + s * 1e-12))
    with pytest.raises(ValueError, match="no ac point at 1e\\+06"):
        model.output_stage(tmp_path, 3.3)


@pytest.mark.parametrize("inversion", [3.0, 0.5])
def test_inversion_level(tmp_path, inversion):
    level = np.round(np.arange(0.3, 1.5 + 1e-9, 1e-3), 10)
    sink = model.sink_current(level, inversion, 955e-6, 97.3e-6, 0.78)
    write(tmp_path, "s1.txt", ("v-sweep", level), ("iout", 97.3e-6 - sink))
    assert model.inversion_level(tmp_path, 0.78, 955e-6, 97.3e-6) == pytest.approx(inversion, abs=1e-3)


def test_inversion_level_short_sweep(tmp_path):
    level = np.round(np.arange(0.76, 0.80 + 1e-9, 1e-3), 10)
    sink = model.sink_current(level, 3.0, 955e-6, 97.3e-6, 0.78)
    write(tmp_path, "s1.txt", ("v-sweep", level), ("iout", 97.3e-6 - sink))
    with pytest.raises(ValueError, match="does not cover"):
        model.inversion_level(tmp_path, 0.78, 955e-6, 97.3e-6)


# nulling resistor and miller capacitor

def test_passives(tmp_path):
    s = omega(AC_POINTS)
    write(tmp_path, "passives.txt", ("frequency", AC_POINTS),
          ("yr", 1 / 3975 + s * 2e-18), ("yc", s * 1.0026e-12 / (1 + s * 3975 * 1.0026e-12)))
    result = model.passives(tmp_path)
    assert result["rz"] == pytest.approx(3975, rel=1e-6)
    assert result["cc"] == pytest.approx(1.0026e-12, rel=1e-3)


def test_passive_lines():
    lines = model.passive_lines((CASES / "model_netlist.spice").read_text())
    assert lines == ("XRZ ra rb 0 rppd w=1u l=15.2u b=0\n"
                     "XCC ca cb cap_cmim w=25.8u l=25.8u\n")


def test_passive_lines_two_capacitors():
    with pytest.raises(ValueError, match="one cap_cmim instance, found 2"):
        model.passive_lines((CASES / "model_netlist_two_caps.spice").read_text())


def test_passive_lines_no_output_stage():
    text = (CASES / "model_netlist.spice").read_text().replace("kunra_output", "kunra_other")
    with pytest.raises(ValueError, match="kunra_output not found"):
        model.passive_lines(text)


# input stage

def test_fit_transconductance():
    vcm = np.round(np.arange(0.05, 3.25 + 1e-9, 0.01), 10)
    fitted, miss = model.fit_transconductance(vcm, model.transconductance(vcm, **TT_FIT))
    assert miss < 1e-5
    for name, value in TT_FIT.items():
        tolerance = {"abs": 1e-4} if name.startswith(("center", "width")) else {"rel": 1e-3}
        assert fitted[name] == pytest.approx(value, **tolerance), name


def test_fit_transconductance_mirrored():
    # the bottom region lower than the top, and the bumps of unequal height
    parameters = dict(TT_FIT, gm_low=97.95e-6, gm_high=109.25e-6, bump_low=6e-6, bump_high=12e-6)
    vcm = np.round(np.arange(0.05, 3.25 + 1e-9, 0.01), 10)
    fitted, _ = model.fit_transconductance(vcm, model.transconductance(vcm, **parameters))
    for name in ("gm_low", "gm_high", "bump_low", "bump_high"):
        assert fitted[name] == pytest.approx(parameters[name], rel=1e-3), name


def test_fit_transconductance_flat():
    vcm = np.round(np.arange(0.05, 3.25 + 1e-9, 0.01), 10)
    with pytest.raises(ValueError, match="never passes"):
        model.fit_transconductance(vcm, np.full(vcm.size, 100e-6))


def test_fit_transconductance_wrong_sign():
    vcm = np.round(np.arange(0.05, 3.25 + 1e-9, 0.01), 10)
    with pytest.raises(ValueError, match="not positive"):
        model.fit_transconductance(vcm, -model.transconductance(vcm, **TT_FIT))


INPUT = {
    "offset": {"low": -1.02e-3, "mid": -0.93e-3, "high": 0.37e-3},
    "cin": {"low": 195e-15, "mid": 210e-15, "high": 236e-15},
    "pole": {"low": 150e6, "mid": 110e6, "high": 170e6},
    "mirror": {"low": 90e6, "mid": 107e6, "high": 116e6},
}

# the ac grid of model/input.sp for the first-stage responses
STAGE_POINTS = 1e5 * 10 ** (np.arange(61) / 20)


def stage_response(freq, pole, mirror, gm=100e-6):
    """Transadmittance into s1 of a first stage with the model's pole and mirror doublet."""
    s = 1j * freq
    return gm * (0.5 + 0.5 / (1 + s / mirror)) / (1 + s / pole)


def write_stage(directory, point, pole, mirror, freq=STAGE_POINTS):
    # the mirrored path carries the mirror pole and a cascode pole shared with the direct path
    s = 1j * freq
    cascode = 1 / (1 + s / 400e6)
    write(directory, f"stage_{point}.txt", ("frequency", freq), ("gstage", stage_response(freq, pole, mirror)))
    write(directory, f"mirror_{point}.txt", ("frequency", freq), ("imirror", 0.9 * cascode / (1 + s / mirror)))
    write(directory, f"direct_{point}.txt", ("frequency", freq), ("idirect", -0.9 * cascode))


def make_input(directory):
    vcm = np.round(np.arange(0.05, 3.25 + 1e-9, 0.01), 10)
    write(directory, "gm.txt", ("v-sweep", vcm), ("gm", model.transconductance(vcm, **TT_FIT)))
    s = omega(AC_POINTS)
    for point in POINTS:
        gm = 100e-6

        # s1 current falls through zero at minus the offset
        sweep = np.round(np.arange(-10e-3, 10e-3 + 1e-9, 0.1e-3), 10)
        vid = 2 * sweep
        write(directory, f"offset_{point}.txt", ("v-sweep", sweep), ("vid", vid),
              ("is1", -gm * (vid + INPUT["offset"][point])))

        write_stage(directory, point, INPUT["pole"][point], INPUT["mirror"][point])
        write(directory, f"yinn_{point}.txt", ("frequency", AC_POINTS),
              ("yinn", 1e-11 + s * INPUT["cin"][point]))
        write(directory, f"ys1_{point}.txt", ("frequency", AC_POINTS), ("ys1", 1 / 7.4e6 + s * 30.9e-15))


def test_input_stage(tmp_path):
    make_input(tmp_path)
    stage = model.input_stage(tmp_path)
    for group, values in INPUT.items():
        for point, value in values.items():
            assert stage[f"{group}_{point}"] == pytest.approx(value, rel=1e-4), f"{group}_{point}"
    assert stage["r1"] == pytest.approx(7.4e6, rel=1e-6)
    assert stage["summing"] == pytest.approx(30.9e-15, rel=1e-6)
    assert stage["gm_mid"] == pytest.approx(TT_FIT["gm_mid"], rel=1e-3)


@pytest.mark.parametrize("name", ["gm.txt", "offset_mid.txt", "yinn_high.txt", "ys1_mid.txt",
                                  "stage_low.txt", "mirror_mid.txt", "direct_high.txt"])
def test_input_stage_missing_file(tmp_path, name):
    make_input(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FileNotFoundError):
        model.input_stage(tmp_path)


@pytest.mark.parametrize("name, vector", [("stage_mid.txt", "gstage"), ("mirror_low.txt", "imirror"),
                                          ("direct_mid.txt", "idirect")])
def test_input_stage_missing_vector(tmp_path, name, vector):
    make_input(tmp_path)
    rename(tmp_path / name, vector)
    with pytest.raises(ValueError, match="missing vector"):
        model.input_stage(tmp_path)


@pytest.mark.parametrize("name", ["gm.txt", "offset_low.txt", "yinn_mid.txt", "stage_high.txt"])
def test_input_stage_garbled_file(tmp_path, name):
    make_input(tmp_path)
    garble(tmp_path / name)
    with pytest.raises(ValueError, match="fields where the header"):
        model.input_stage(tmp_path)


# agreement

@pytest.mark.parametrize("factors", [(0.92, 1.03, 1.05), (1.05, 1.03, 0.92)])
def test_gbw_errors(factors):
    # the worst error is the -8 % one, whichever end it sits at
    transistor = dict(zip(POINTS, (12e6, 14e6, 15e6)))
    model_gbw = {point: transistor[point] * factor for point, factor in zip(POINTS, factors)}
    errors, worst = model.gbw_errors(model_gbw, transistor)
    assert worst == pytest.approx(8.0, rel=1e-9)
    assert [errors[point] for point in POINTS] == pytest.approx([(f - 1) * 100 for f in factors], rel=1e-9)


def test_gbw_errors_points_differ():
    with pytest.raises(ValueError, match="same points"):
        model.gbw_errors({"low": 1e7, "mid": 1e7}, {"low": 1e7, "high": 1e7})


def test_gbw_errors_no_crossing():
    with pytest.raises(ValueError, match="model GBW"):
        model.gbw_errors({"low": 0.0}, {"low": 1e7})


def test_margin_errors():
    # the worst difference is the one below the transistors
    transistor = dict(zip(POINTS, (82.0, 81.2, 83.2)))
    margin = dict(zip(POINTS, (80.4, 81.9, 81.9)))
    errors, worst = model.margin_errors(margin, transistor)
    assert [errors[point] for point in POINTS] == pytest.approx([-1.6, 0.7, -1.3])
    assert worst == pytest.approx(1.6)


def test_margin_errors_points_differ():
    with pytest.raises(ValueError, match="same points"):
        model.margin_errors({"low": 80.0}, {"mid": 80.0})


def test_margin_errors_not_finite():
    with pytest.raises(ValueError, match="not finite"):
        model.margin_errors({"low": float("nan")}, {"low": 80.0})


def test_slew_errors():
    errors, worst = model.relative_errors({"rise": 17.5e6, "fall": 14.2e6},
                                          {"rise": 18.0e6, "fall": 14.4e6}, "slew rate")
    assert errors["rise"] == pytest.approx(-100 * 0.5 / 18)
    assert worst == pytest.approx(100 * 0.5 / 18)


def test_slew_errors_edge_missing():
    with pytest.raises(ValueError, match="slew rate are not taken at the same points"):
        model.relative_errors({"rise": 17.5e6}, {"rise": 18.0e6, "fall": 14.4e6}, "slew rate")


# first-stage poles

def test_fit_pole():
    freq = STAGE_POINTS
    assert model.fit_pole(freq, 3.0 / (1 + 1j * freq / 80e6)) == pytest.approx(80e6, rel=1e-6)


def test_fit_pole_wrong_sign():
    freq = STAGE_POINTS
    with pytest.raises(ValueError, match="not real and positive"):
        model.fit_pole(freq, -1 / (1 + 1j * freq / 80e6))


def test_fit_pole_no_lag():
    freq = STAGE_POINTS
    with pytest.raises(ValueError, match="does not lag"):
        model.fit_pole(freq, 1 + 1j * freq / 80e6)


def test_fit_pole_short_band():
    freq = np.array([1e5, 1e6, 1e7, 1e8])
    with pytest.raises(ValueError, match="fewer than five"):
        model.fit_pole(freq, 1 / (1 + 1j * freq / 80e6))


def test_fit_pole_not_one_pole():
    # a delay of 3 ns grows its phase linearly, which no single pole follows over the band
    freq = STAGE_POINTS
    with pytest.raises(ValueError, match="misses the phase"):
        model.fit_pole(freq, np.exp(-2j * math.pi * freq * 3e-9))


def test_fit_pole_real_response():
    with pytest.raises(ValueError, match="complex"):
        model.fit_pole(STAGE_POINTS, np.ones(STAGE_POINTS.size))


def test_stage_poles(tmp_path):
    write_stage(tmp_path, "mid", 110e6, 70e6)
    pole, mirror = model.stage_poles(tmp_path, "mid")
    assert pole == pytest.approx(110e6, rel=1e-4)
    assert mirror == pytest.approx(70e6, rel=1e-4)


def test_stage_poles_frequencies_differ(tmp_path):
    write_stage(tmp_path, "mid", 110e6, 70e6)
    write(tmp_path, "direct_mid.txt", ("frequency", STAGE_POINTS * 1.01), ("idirect", -np.ones(STAGE_POINTS.size) + 0j))
    with pytest.raises(ValueError, match="same frequencies"):
        model.stage_poles(tmp_path, "mid")


def test_stage_poles_paths_same_sign(tmp_path):
    write_stage(tmp_path, "mid", 110e6, 70e6)
    data = read_wrdata(tmp_path / "direct_mid.txt")
    write(tmp_path, "direct_mid.txt", ("frequency", data["frequency"]), ("idirect", -data["idirect"]))
    with pytest.raises(ValueError, match="not real and positive"):
        model.stage_poles(tmp_path, "mid")


# slew

def test_step_slew(tmp_path):
    expected = make_step(tmp_path)
    rates = model.step_slew(tmp_path, 3.3)
    assert rates["rise"] == pytest.approx(expected["slew_rise_v_us"] * 1e6, rel=1e-2)
    assert rates["fall"] == pytest.approx(expected["slew_fall_v_us"] * 1e6, rel=1e-2)


def test_step_slew_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.step_slew(tmp_path, 3.3)


def test_step_slew_missing_vector(tmp_path):
    make_step(tmp_path)
    rename(tmp_path / "step.txt", "v(out)")
    with pytest.raises(ValueError, match="missing vector"):
        model.step_slew(tmp_path, 3.3)


def test_step_slew_edge_never_reached(tmp_path):
    make_step(tmp_path)
    data = read_wrdata(tmp_path / "step.txt")
    out = np.minimum(data["v(out)"], 2.0)
    write(tmp_path, "step.txt", ("time", data["time"]), ("v(src)", data["v(src)"]), ("v(out)", out))
    with pytest.raises(ValueError, match="no rising crossing"):
        model.step_slew(tmp_path, 3.3)


def test_slew_limits():
    limits = model.slew_limits({"rise": 18e6, "fall": 14.4e6}, 1.2165e-12)
    assert limits == pytest.approx({"slew_rise": 18e6 * 1.2165e-12, "slew_fall": 14.4e6 * 1.2165e-12})


def test_slew_limits_dead_edge():
    with pytest.raises(ValueError, match="fall slew rate"):
        model.slew_limits({"rise": 18e6, "fall": 0.0}, 1.2e-12)


# model card and decks

def parameters(**changes):
    # first-stage poles far above the loop unless a test places them
    values = dict(
        gm_low=100e-6, gm_mid=100e-6, gm_high=100e-6, offset_low=0.0, offset_mid=0.0, offset_high=0.0,
        cin_low=0.0, cin_mid=0.0, cin_high=0.0, pole_low=1e12, pole_mid=1e12, pole_high=1e12,
        mirror_low=1e12, mirror_mid=1e12, mirror_high=1e12, slew_rise=100e-6, slew_fall=100e-6,
        center_low=0.5, center_high=2.8, width_low=0.05, width_high=0.05, bump_low=0.0, bump_high=0.0,
        r1=1e7, c1=0.0, cc=1e-12, rz=1.0, cf=0.0, gm2=1.0, iq=1e-3, r2=1e5, c2=0.0,
        knee_low=0.1, knee_high=0.1, inversion=3.0,
    )
    values.update(changes)
    return values


def test_model_card():
    card = model.model_card(parameters(rz=3975.148))
    assert card.startswith(".model kunra_corner kunra_model\n+ ")
    words = dict(word.split("=") for word in card.split() if "=" in word)
    assert list(words) == list(model.PARAMETERS)
    assert float(words["rz"]) == 3975.148


def test_compose(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\n.include model.inc\nV1 a 0 1\n")
    text = model.compose(template, "/kit/header.spice")
    assert text.splitlines() == ["* title", ".include /kit/header.spice", ".include model.inc", "V1 a 0 1"]


def test_simulate_reports_errors(tmp_path):
    deck = "* broken deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuch\n.endc\n.end\n"
    with pytest.raises(model.SimulationError, match="nosuch"):
        model.simulate(tmp_path / "broken", deck, [])


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("openvaf"))


def run_model(folder, template, card, osdi, *includes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.inc").write_text(model.model_card(card))
    model.simulate(folder, model.compose(template, *includes), [osdi])
    return folder


def test_model_loop_gain(tmp_path, compiled):
    # one dominant pole and rz = 1/gm2, so the gain falls as gm/(2 pi cc) through 15.92 MHz
    folder = run_model(tmp_path / "loop", model.DECKS / "loop.sp", parameters(), compiled,
                       CASES / "model_loop_header.spice")
    for point in POINTS:
        freq, gain = require(read_wrdata(folder / f"loop_{point}.txt"), "frequency", "t")
        gbw, margin = unity_gain(freq, gain)
        assert gbw == pytest.approx(100e-6 / (2 * math.pi * 1e-12), rel=2e-3), point
        assert margin == pytest.approx(90, abs=0.5), point


def loop_margin(folder, point):
    freq, gain = require(read_wrdata(folder / f"loop_{point}.txt"), "frequency", "t")
    return unity_gain(freq, gain)


def expected_loop(first_stage):
    """Unity-gain frequency and margin of gm/(s cc) times a first-stage response, from a fine grid."""
    freq = 10 ** np.linspace(6, 8, 20001)
    gain = 100e-6 / (2j * math.pi * freq * 1e-12) * first_stage(freq)
    k = np.argmin(np.abs(np.abs(gain) - 1))
    return freq[k], 180 + np.degrees(np.angle(gain[k]))


@pytest.mark.parametrize("pole, mirror", [(40e6, 1e12), (1e12, 20e6), (60e6, 30e6)])
def test_model_loop_first_stage(tmp_path, compiled, pole, mirror):
    # the pole lags the whole first stage and the mirror half of it
    card = parameters(pole_low=pole, pole_mid=pole, pole_high=pole,
                      mirror_low=mirror, mirror_mid=mirror, mirror_high=mirror)
    folder = run_model(tmp_path / "loop", model.DECKS / "loop.sp", card, compiled,
                       CASES / "model_loop_header.spice")
    gbw, margin = expected_loop(lambda freq: stage_response(freq, pole, mirror, gm=1.0))
    for point in POINTS:
        got = loop_margin(folder, point)
        assert got[0] == pytest.approx(gbw, rel=3e-3), point
        assert got[1] == pytest.approx(margin, abs=0.5), point


def test_model_follower(tmp_path, compiled):
    # offset of 2 mV in the middle region; 20 uA into 1 pF slews up at 20 V/us, 10 uA down at 10 V/us
    card = parameters(offset_mid=2e-3, gm_mid=1e-3, slew_rise=20e-6, slew_fall=10e-6)
    folder = run_model(tmp_path / "follower", CASES / "model_follower.sp", card, compiled)
    (error,) = require(read_wrdata(folder / "follower_dc.txt"), "error")
    assert error[0] == pytest.approx(2e-3, abs=1e-6)
    time, out = require(read_wrdata(folder / "follower_step.txt"), "time", "v(out)")
    assert slew_rate(time, out, 1e-6, 3e-6, 1.0, 2.3) == pytest.approx(20e6, rel=0.02)
    assert slew_rate(time, out, 3e-6, 6e-6, 2.3, 1.0) == pytest.approx(10e6, rel=0.02)
