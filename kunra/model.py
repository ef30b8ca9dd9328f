import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from kunra import post
from kunra.measure import switch_state, transition_point, unity_gain
from kunra.ngdata import read_wrdata, require

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model"
SOURCE = DECKS / "kunra.va"
LOOP_BENCH = ROOT / "benches" / "loop.sp"
STEP_BENCH = ROOT / "benches" / "step.sp"
KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
COMMON_MODES = ("low", "mid", "high")
CARD = "kunra_corner"

# conductances are read at the lower ac point, capacitances at the upper
LOW_FREQUENCY = 1e3
HIGH_FREQUENCY = 1e6

# poles are fitted to the phase over the band about the unity-gain frequencies (8 to 21 MHz)
POLE_BAND = (1e6, 30e6)

# a single pole that misses the phase by more than this is no model of it
POLE_LIMIT_DEG = 1.0

# ngspice reports most failures in its log and still exits 0
FAILURE = re.compile(r"^\s*error\b|aborted|timestep too small", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# decks and runs

def compose(template, *includes):
    """Deck text: the template's title, the given includes, then its body."""
    title, _, body = Path(template).read_text().partition("\n")
    head = [title] + [f".include {path}" for path in includes]
    return "\n".join(head) + "\n" + body


def kit_osdi():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    paths = [Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / f"{name}.osdi"
             for name in KIT_OSDI]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError("kit OSDI model missing: " + ", ".join(missing))
    return paths


def simulate(folder, text, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in osdi]

    # project paths in decks and in the files they include are taken from the root, as signoff does
    init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = "; ".join(failures[:3]) or f"exit status {done.returncode}"
        raise SimulationError(f"{folder.name}: {reason}")


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "kunra.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {SOURCE.name}")
    return target


# netlist

def subcircuit_lines(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.lower().split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            return lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise ValueError(f"subcircuit {name} not found or not closed")


def element(lines, model):
    """The one instance line of a subcircuit that uses the given model."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes_and_model = [word for word in words[1:] if "=" not in word]
        if nodes_and_model and nodes_and_model[-1].lower() == model:
            found.append(line)
    if len(found) != 1:
        raise ValueError(f"expected one {model} instance, found {len(found)}")
    return found[0]


def probe_line(line, first, second):
    """The instance line with its first two nodes renamed and any further node tied to ground."""
    words = line.split()
    positional = [k for k, word in enumerate(words) if "=" not in word]
    nodes = positional[1:-1]
    if len(nodes) < 2:
        raise ValueError(f"instance with fewer than two nodes: {line}")
    for number, k in enumerate(nodes):
        words[k] = (first, second)[number] if number < 2 else "0"
    return " ".join(words)


def passive_lines(netlist_text):
    lines = subcircuit_lines(netlist_text, "kunra_output")
    resistor = probe_line(element(lines, "rppd"), "ra", "rb")
    capacitor = probe_line(element(lines, "cap_cmim"), "ca", "cb")
    return resistor + "\n" + capacitor + "\n"


# small-signal readings

def at_frequency(data, name, frequency):
    freq, values = require(data, "frequency", name)
    index = np.flatnonzero(np.isclose(freq, frequency, rtol=1e-6))
    if index.size != 1:
        raise ValueError(f"no ac point at {frequency:g} Hz for {name}")
    value = values[index[0]]
    if not np.iscomplexobj(values):
        raise ValueError(f"{name} must be complex")
    return complex(value)


def conductance(data, name):
    return at_frequency(data, name, LOW_FREQUENCY).real


def capacitance(data, name):
    return at_frequency(data, name, HIGH_FREQUENCY).imag / (2 * math.pi * HIGH_FREQUENCY)


def positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} is {value:g}, not positive")
    return value


# output stage

def operating_level(folder):
    """s1 level at which the output stage holds its output at mid-supply."""
    level, current = require(read_wrdata(folder / "s1.txt"), "v-sweep", "iout")
    return transition_point(level, current, 0.0)


def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def sink_current(level, inversion, gm2, iq, rest_level):
    """MO1 current against s1, as model/kunra.va computes it."""
    rest = softplus(inversion)
    drive = inversion + gm2 * (level - rest_level) * rest * (1 + math.exp(-inversion)) / (2 * iq)
    return iq * (softplus(drive) / rest) ** 2


def inversion_level(folder, rest_level, gm2, iq):
    """Inversion level of MO1 that fits its current from 2 % to 3 times its quiescent value."""
    level, current = require(read_wrdata(folder / "s1.txt"), "v-sweep", "iout")

    # out is held, so MO2 carries iq throughout and MO1 the rest
    sink = iq - current
    inside = (sink > 0.02 * iq) & (sink < 3 * iq)
    if not (np.any(sink <= 0.02 * iq) and np.any(sink >= 3 * iq)):
        raise ValueError("s1 sweep does not cover MO1 from 2 % to 3 times its quiescent current")

    def miss(inversion):
        model = sink_current(level[inside], inversion, gm2, iq, rest_level)
        return float(np.sum(np.log(model / sink[inside]) ** 2))

    result = minimize_scalar(miss, bounds=(-5, 30), method="bounded")
    if not result.success:
        raise ValueError(f"MO1 inversion fit failed: {result.message}")
    return float(result.x)


def output_stage(folder, supply):
    isink, isource = require(read_wrdata(folder / "quiescent.txt"), "isink", "isource")
    isink, isource = float(isink[0]), float(isource[0])
    positive("quiescent current", isource)
    if abs(isink - isource) > 0.01 * isource:
        raise ValueError(f"MO1 carries {isink:g} A against {isource:g} A from MO2, "
                         "not at its operating point")

    drive = read_wrdata(folder / "y_s1.txt")
    load = read_wrdata(folder / "y_out.txt")
    feedback = -capacitance(load, "y12")
    stage = {
        "gm2": positive("gm2", conductance(drive, "y21")),
        "r2": 1 / positive("output conductance", conductance(load, "y22")),
        "iq": isource,
        "feedback": positive("s1 to out capacitance", feedback),
        "gate": positive("s1 capacitance", capacitance(drive, "y11") - feedback),
        "c2": positive("out capacitance", capacitance(load, "y22") - feedback),
    }
    stage.update(knees(folder, supply))
    return stage


def knees(folder, supply):
    """Output levels from each rail at which MO1 and MO2 keep tanh(1) of their mid-supply current."""
    out, isink, isource = require(read_wrdata(folder / "swing.txt"), "v-sweep", "isink", "isource")
    middle = supply / 2
    if not out[0] <= middle <= out[-1]:
        raise ValueError("output sweep does not span mid-supply")
    share = math.tanh(1)
    below = out <= middle
    above = out >= middle
    sink_level = share * positive("MO1 current", np.interp(middle, out, isink))
    source_level = share * positive("MO2 current", np.interp(middle, out, isource))
    return {
        "knee_low": transition_point(out[below], isink[below], sink_level),
        "knee_high": supply - transition_point(out[above], isource[above], source_level),
    }


def passives(folder):
    data = read_wrdata(folder / "passives.txt")
    return {
        "rz": 1 / positive("rz conductance", conductance(data, "yr")),
        "cc": positive("cc", capacitance(data, "yc")),
    }


# input stage

def logistic(x):
    return 0.5 * (1 + np.tanh(x / 2))


def transconductance(vcm, gm_low, gm_mid, gm_high, center_low, center_high,
                     width_low, width_high, bump_low, bump_high):
    """gm against common-mode at zero input difference, as model/kunra.va computes it."""
    share_low = logistic((vcm - center_low) / width_low)
    share_high = logistic((vcm - center_high) / width_high)
    return (gm_low + (gm_mid - gm_low) * share_low + (gm_high - gm_mid) * share_high
            + 4 * bump_low * share_low * (1 - share_low)
            + 4 * bump_high * share_high * (1 - share_high))


FIT_NAMES = ("gm_low", "gm_mid", "gm_high", "center_low", "center_high",
             "width_low", "width_high", "bump_low", "bump_high")

# a fit that misses the sweep by more than this is no model of it
FIT_LIMIT = 0.05


def halfway(vcm, gm, first, last, pick):
    level = (first + last) / 2
    difference = gm - level
    index = np.flatnonzero(((difference[:-1] < 0) & (difference[1:] >= 0))
                           | ((difference[:-1] > 0) & (difference[1:] <= 0)))
    if index.size == 0:
        raise ValueError(f"gm never passes {level:g} S between regions")
    return vcm[index[pick]]


def fit_transconductance(vcm, gm):
    """The nine gm parameters of the model fitted to a common-mode sweep, and the worst relative miss."""
    vcm = np.asarray(vcm, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if vcm.ndim != 1 or vcm.size != gm.size or vcm.size < 20:
        raise ValueError("gm sweep needs at least 20 points of common-mode and gm")
    if not (np.all(np.isfinite(gm)) and np.all(np.diff(vcm) > 0)):
        raise ValueError("gm sweep is not finite and increasing in common-mode")
    if np.any(gm <= 0):
        raise ValueError("gm is not positive over the whole sweep")

    # fit in uS, where every parameter is of order one
    scaled = gm * 1e6
    middle = np.argmin(np.abs(vcm - (vcm[0] + vcm[-1]) / 2))
    low, mid, high = scaled[0], scaled[middle], scaled[-1]
    center_low = halfway(vcm[:middle + 1], scaled[:middle + 1], low, mid, -1)
    center_high = halfway(vcm[middle:], scaled[middle:], mid, high, 0)
    lower = [0, 0, 0, vcm[0], vcm[0], 0.005, 0.005, -np.inf, -np.inf]
    upper = [np.inf, np.inf, np.inf, vcm[-1], vcm[-1], 0.5, 0.5, np.inf, np.inf]

    # the bumps give the fit local minima, so it starts from a small grid and keeps the best
    result = None
    for shift_low in (-0.1, 0.0, 0.1):
        for shift_high in (-0.1, 0.0, 0.1):
            for width in (0.03, 0.08):
                start = [low, mid, high,
                         np.clip(center_low + shift_low, vcm[0], vcm[-1]),
                         np.clip(center_high + shift_high, vcm[0], vcm[-1]),
                         width, width, 0.0, 0.0]
                trial = least_squares(lambda p: transconductance(vcm, *p) - scaled, start,
                                      bounds=(lower, upper), x_scale="jac")
                if trial.success and (result is None or trial.cost < result.cost):
                    result = trial
    if result is None:
        raise ValueError("gm fit failed from every start")

    fitted = {name: float(value) for name, value in zip(FIT_NAMES, result.x)}
    if fitted["center_low"] >= fitted["center_high"]:
        raise ValueError("gm fit put the two transitions in the wrong order")
    for name in ("gm_low", "gm_mid", "gm_high", "bump_low", "bump_high"):
        fitted[name] *= 1e-6
    miss = float(np.max(np.abs(transconductance(vcm, *result.x) / scaled - 1)))
    if miss > FIT_LIMIT:
        raise ValueError(f"gm fit misses the sweep by {miss:.1%}")
    return fitted, miss


def fit_pole(freq, response, band=POLE_BAND):
    """Frequency of the single pole whose phase best matches that of a response over a band."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if not np.iscomplexobj(response):
        raise ValueError("response must be complex")
    if freq.ndim != 1 or freq.size != response.size or np.any(np.diff(freq) <= 0):
        raise ValueError("response needs one value at each of increasing frequencies")
    reference = response[0]
    if not (reference.real > 0 and abs(reference.imag) < 0.01 * reference.real):
        raise ValueError("response is not real and positive at its lowest frequency")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"fewer than five points from {band[0]:g} Hz to {band[1]:g} Hz")
    phase = np.unwrap(np.angle(response))[inside]
    freq = freq[inside]
    if np.any(phase >= 0):
        raise ValueError("response does not lag over the band")

    # fit the pole on a log scale, starting from the phase at the middle of the band
    middle = freq.size // 2
    start = math.log10(freq[middle] / math.tan(-phase[middle]))
    result = least_squares(lambda x: np.arctan(freq / 10 ** x[0]) + phase, [start])
    if not result.success:
        raise ValueError(f"pole fit failed: {result.message}")
    pole = float(10 ** result.x[0])
    miss = float(np.degrees(np.max(np.abs(result.fun))))
    if miss > POLE_LIMIT_DEG:
        raise ValueError(f"a single pole at {pole:g} Hz misses the phase by {miss:.2f} deg")
    return pole


def stage_poles(folder, point):
    """Mirror pole, and the pole of the rest of the first stage, at one common-mode."""
    freq, stage = require(read_wrdata(folder / f"stage_{point}.txt"), "frequency", "gstage")
    mirror_freq, mirrored = require(read_wrdata(folder / f"mirror_{point}.txt"), "frequency", "imirror")
    direct_freq, direct = require(read_wrdata(folder / f"direct_{point}.txt"), "frequency", "idirect")
    if not (np.array_equal(freq, mirror_freq) and np.array_equal(freq, direct_freq)):
        raise ValueError(f"first-stage responses at {point} are not on the same frequencies")

    # the two paths enter s1 with opposite signs, so their ratio is -1 at low frequency
    mirror = fit_pole(freq, -mirrored / direct)

    # the mirror carries half of the signal, and one pole takes the rest of the lag
    doublet = 0.5 + 0.5 / (1 + 1j * freq / mirror)
    return fit_pole(freq, stage / doublet), mirror


def input_stage(folder):
    vcm, gm = require(read_wrdata(folder / "gm.txt"), "v-sweep", "gm")
    stage, miss = fit_transconductance(vcm, gm)
    stage["fit_miss"] = miss

    for point in COMMON_MODES:
        vid, current = require(read_wrdata(folder / f"offset_{point}.txt"), "vid", "is1")
        stage[f"offset_{point}"] = -transition_point(vid, current, 0.0)
        stage[f"pole_{point}"], stage[f"mirror_{point}"] = stage_poles(folder, point)
        admittance = read_wrdata(folder / f"yinn_{point}.txt")
        stage[f"cin_{point}"] = positive("inn capacitance", capacitance(admittance, "yinn"))

    node = read_wrdata(folder / "ys1_mid.txt")
    stage["r1"] = 1 / positive("s1 conductance", conductance(node, "ys1"))
    stage["summing"] = positive("s1 capacitance", capacitance(node, "ys1"))
    return stage


def states(folder, names):
    iswn = []
    iswp = []
    for name in names:
        n_current, p_current = require(read_wrdata(folder / name), "iswn", "iswp")
        iswn.append(n_current)
        iswp.append(p_current)
    return switch_state(np.concatenate(iswn), np.concatenate(iswp))


INPUT_STATES = ["state_plus.txt", "state_minus.txt"] + [f"state_{point}.txt" for point in COMMON_MODES]


# slew

def step_slew(folder, supply):
    """Slew rates of the follower's full-scale edges, as the step bench measures them."""
    time, out = require(read_wrdata(folder / "step.txt"), "time", "v(out)")
    return post.edge_slew(time, out, supply)


def slew_limits(rates, feedback):
    """First-stage current limits that slew the s1 to out capacitance at the given rates."""
    return {f"slew_{name}": positive(f"{name} slew rate", rates[name]) * feedback
            for name in ("rise", "fall")}


# model card

PARAMETERS = (
    "gm_low", "gm_mid", "gm_high", "offset_low", "offset_mid", "offset_high",
    "cin_low", "cin_mid", "cin_high", "pole_low", "pole_mid", "pole_high",
    "mirror_low", "mirror_mid", "mirror_high", "slew_rise", "slew_fall",
    "center_low", "center_high", "width_low", "width_high", "bump_low", "bump_high",
    "r1", "c1", "cc", "rz", "cf", "gm2", "iq", "r2", "c2", "knee_low", "knee_high", "inversion",
)


def model_parameters(input_part, output_part, passive_part, slew_part):
    parameters = {name: input_part[name] for name in PARAMETERS if name in input_part}
    parameters.update(slew_part)
    parameters.update({name: output_part[name]
                       for name in ("gm2", "iq", "r2", "c2", "knee_low", "knee_high", "inversion")})
    parameters.update(passive_part)
    parameters["c1"] = input_part["summing"] + output_part["gate"]
    parameters["cf"] = output_part["feedback"] - passive_part["cc"]
    if parameters["cf"] < 0:
        raise ValueError("Miller capacitor alone exceeds the whole s1 to out capacitance")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError("model parameters missing: " + ", ".join(missing))
    return parameters


def model_card(parameters):
    values = [f"{name}={parameters[name]:.9g}" for name in PARAMETERS]
    lines = [f".model {CARD} kunra_model"]
    lines += ["+ " + " ".join(values[k:k + 6]) for k in range(0, len(values), 6)]
    return "\n".join(lines) + "\n"


# figures

UNITS = {
    "gm": ("us", 1e6), "bump": ("us", 1e6), "slew": ("ua", 1e6), "offset": ("mv", 1e3),
    "pole": ("mhz", 1e-6), "mirror": ("mhz", 1e-6),
    "cin": ("ff", 1e15), "center": ("v", 1), "width": ("mv", 1e3), "r1": ("mohm", 1e-6),
    "c1": ("ff", 1e15), "cc": ("ff", 1e15), "rz": ("kohm", 1e-3), "cf": ("ff", 1e15),
    "gm2": ("us", 1e6), "iq": ("ua", 1e6), "r2": ("kohm", 1e-3), "c2": ("ff", 1e15),
    "knee": ("mv", 1e3), "inversion": ("", 1),
}


def figure(name, value):
    print(f"{name} = {value:.6g}")


def print_parameters(parameters):
    for name in PARAMETERS:
        key = name if name in UNITS else name.split("_")[0]
        unit, scale = UNITS[key]
        figure(f"{name}_{unit}" if unit else name, parameters[name] * scale)


def relative_errors(model, transistor, name):
    """Signed error in % of the model against the transistors at each point, and the worst size."""
    if set(model) != set(transistor) or not model:
        raise ValueError(f"model and transistor {name} are not taken at the same points")
    errors = {}
    for point, reference in transistor.items():
        positive(f"transistor {name}", reference)
        errors[point] = (positive(f"model {name}", model[point]) / reference - 1) * 100
    return errors, max(abs(error) for error in errors.values())


def gbw_errors(model, transistor):
    return relative_errors(model, transistor, "GBW")


def margin_errors(model, transistor):
    """Phase margin of the model less the transistors' in degrees at each point, and the worst size."""
    if set(model) != set(transistor) or not model:
        raise ValueError("model and transistor phase margins are not taken at the same points")
    errors = {}
    for point, reference in transistor.items():
        if not (math.isfinite(model[point]) and math.isfinite(reference)):
            raise ValueError(f"phase margin at {point} is not finite")
        errors[point] = model[point] - reference
    return errors, max(abs(error) for error in errors.values())


def loop_points(folder):
    result = {}
    for point in COMMON_MODES:
        freq, gain = require(read_wrdata(folder / f"loop_{point}.txt"), "frequency", "t")
        result[point] = unity_gain(freq, gain)
    return result


# runs

class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.supply = float(os.environ["SIGNOFF_VDD"])
        except KeyError as name:
            raise SimulationError(f"{name} is not set; run under signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} not found")
        self.osdi = kit_osdi()

    def run(self, name, template, *includes, files=None, osdi=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)
        simulate(folder, compose(template, self.header, *includes), osdi or self.osdi)
        return folder

    def extract(self):
        """Model parameters from the blocks at this corner, and the switch state of the runs."""
        sweep = self.run("operating", DECKS / "operating.sp", self.netlist)
        level = operating_level(sweep)
        operating = {"operating.inc": f".param vs1={level:.9g}\n"}

        folder = self.run("output", DECKS / "output.sp", self.netlist, files=operating)
        output_part = output_stage(folder, self.supply)
        output_part["inversion"] = inversion_level(sweep, level, output_part["gm2"], output_part["iq"])

        files = dict(operating)
        files["passives.inc"] = passive_lines(self.netlist.read_text())
        folder = self.run("passives", DECKS / "passives.sp", files=files)
        passive_part = passives(folder)

        folder = self.run("input", DECKS / "input.sp", self.netlist, files=operating)
        input_part = input_stage(folder)
        state = states(folder, INPUT_STATES)

        # the transistor follower's own step sets the two current limits
        folder = self.run("step", STEP_BENCH, self.netlist)
        rates = step_slew(folder, self.supply)
        slew_part = slew_limits(rates, output_part["feedback"])

        parameters = model_parameters(input_part, output_part, passive_part, slew_part)
        return parameters, {"vs1": level, "fit_miss": input_part["fit_miss"], "state": state,
                            "slew": rates}

    def model_run(self, name, template, parameters):
        osdi = self.osdi + [compile_model(self.folder / "openvaf")]
        return self.run(name, template, files={"model.inc": model_card(parameters)}, osdi=osdi)


def compare():
    corner = Corner()
    parameters, extra = corner.extract()
    print_parameters(parameters)
    figure("vs1_v", extra["vs1"])
    figure("gm_fit_error_pct", extra["fit_miss"] * 100)

    model = loop_points(corner.model_run("model_loop", DECKS / "loop.sp", parameters))
    folder = corner.run("loop", LOOP_BENCH, corner.netlist)
    transistor = loop_points(folder)
    state = max(extra["state"], states(folder, [f"state_{point}.txt" for point in COMMON_MODES]))

    errors, worst_error = gbw_errors({p: model[p][0] for p in COMMON_MODES},
                                     {p: transistor[p][0] for p in COMMON_MODES})
    margins, worst_margin = margin_errors({p: model[p][1] for p in COMMON_MODES},
                                          {p: transistor[p][1] for p in COMMON_MODES})
    for point in COMMON_MODES:
        figure(f"gbw_model_{point}_mhz", model[point][0] / 1e6)
        figure(f"gbw_transistor_{point}_mhz", transistor[point][0] / 1e6)
        figure(f"pm_model_{point}_deg", model[point][1])
        figure(f"pm_transistor_{point}_deg", transistor[point][1])
        figure(f"gbw_error_{point}_pct", errors[point])
        figure(f"pm_error_{point}_deg", margins[point])

    folder = corner.model_run("model_step", DECKS / "step.sp", parameters)
    model_slew = step_slew(folder, corner.supply)
    slews, worst_slew = relative_errors(model_slew, extra["slew"], "slew rate")
    for name in ("rise", "fall"):
        figure(f"slew_model_{name}_v_us", model_slew[name] / 1e6)
        figure(f"slew_transistor_{name}_v_us", extra["slew"][name] / 1e6)
        figure(f"slew_error_{name}_pct", slews[name])

    figure("switch_state_ua", state * 1e6)
    figure("gbw_error_pct", worst_error)
    figure("pm_error_deg", worst_margin)
    figure("slew_error_pct", worst_slew)


def step():
    corner = Corner()
    parameters, _ = corner.extract()
    folder = corner.model_run("model_step", DECKS / "step.sp", parameters)

    # the transistor step bench's own measurement, on the model's waveform
    shutil.copyfile(folder / "step.txt", corner.folder / "step.txt")
    post.step()


COMMANDS = {"compare": compare, "step": step}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        sys.exit("usage: python3 -m kunra.model " + "|".join(COMMANDS))
    try:
        COMMANDS[sys.argv[1]]()
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"kunra.model {sys.argv[1]}: {error}")
