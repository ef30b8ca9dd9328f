"""Writes doc/datasheet_tables.rst and doc/model_tables.rst from the run folders of ``signoff run``."""
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kunra.model import COMMON_MODES, PARAMETERS, UNITS  # noqa: E402

RUN = ROOT / "build" / "signoff" / "kunra" / "spec"
INPUT_RUN = ROOT / "build" / "signoff" / "kunra_input" / "spec"

# benches that no row holds are not run by signoff run; make datasheet runs them
EXTRA = ROOT / "build" / "datasheet" / "spec"
EXTRA_BENCHES = ("step", "noise", "psrr", "swing")
TARGET = ROOT / "doc" / "datasheet_tables.rst"
MODEL_TARGET = ROOT / "doc" / "model_tables.rst"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# parameter, unit, bench, figure, scale, digits, view
ELECTRICAL = [
    ("GBW into 2 pF, common-mode 0.05 V", "MHz", "loop", "gbw_low_mhz", 1, 1, "extracted"),
    ("GBW into 2 pF, VDD/2", "MHz", "loop", "gbw_mid_mhz", 1, 1, "extracted"),
    ("GBW into 2 pF, VDD-0.05 V", "MHz", "loop", "gbw_high_mhz", 1, 1, "extracted"),
    ("Phase margin, 0.05 V", "deg", "loop", "pm_low_deg", 1, 1, "extracted"),
    ("Phase margin, VDD/2", "deg", "loop", "pm_mid_deg", 1, 1, "extracted"),
    ("Phase margin, VDD-0.05 V", "deg", "loop", "pm_high_deg", 1, 1, "extracted"),
    ("GBW max over min, 0.05 V to VDD-0.05 V", "", "cmsweep", "gbw_ratio", 1, 3, "extracted"),
    ("Least phase margin over common-mode", "deg", "cmsweep", "pm_min_deg", 1, 1, "extracted"),
    ("Follower bandwidth into 2 pF, input 0.1 V", "MHz", "follower", "bw_bottom_mhz", 1, 1, "extracted"),
    ("Follower bandwidth into 2 pF, input 0.15 V", "MHz", "follower", "bw_low_mhz", 1, 1, "extracted"),
    ("Follower bandwidth into 2 pF, input VDD/2", "MHz", "follower", "bw_mid_mhz", 1, 1, "extracted"),
    ("Follower bandwidth into 2 pF, input VDD-0.15 V", "MHz", "follower", "bw_high_mhz", 1, 1, "extracted"),
    ("Follower bandwidth into 2 pF, input VDD-0.1 V", "MHz", "follower", "bw_top_mhz", 1, 1, "extracted"),
    ("DC gain, least over 0.1 V to VDD-0.1 V", "dB", "dcgain", "gain_min_db", 1, 1, "extracted"),
    ("gm(MO1)·Rz", "", "loop", "gm_rz_mid", 1, 2, "extracted"),
    ("Slew rate, rising", "V/us", "step", "slew_rise_v_us", 1, 1, "extracted, sim"),
    ("Slew rate, falling", "V/us", "step", "slew_fall_v_us", 1, 1, "extracted, sim"),
    ("Settling to VDD/8192, full-scale rising step", "ns", "step", "settle_rise_ns", 1, 0, "extracted, sim"),
    ("Settling to VDD/8192, full-scale falling step", "ns", "step", "settle_fall_ns", 1, 0, "extracted, sim"),
    ("Settling to 0.1 %, 0.1 V step", "ns", "step", "settle_small_ns", 1, 0, "extracted, sim"),
    ("Overshoot, 0.1 V step", "%", "step", "overshoot_small_pct", 1, 2, "extracted, sim"),
    ("Input noise at 1 kHz, VDD/2", "nV/rtHz", "noise", "en_mid_1k_nv", 1, 0, "extracted, sim"),
    ("Input noise at 100 kHz, VDD/2", "nV/rtHz", "noise", "en_mid_100k_nv", 1, 1, "extracted, sim"),
    ("Input noise at 1 MHz, VDD/2", "nV/rtHz", "noise", "en_mid_1m_nv", 1, 1, "extracted, sim"),
    ("Output noise, 1 Hz to 100 MHz, VDD/2", "uV rms", "noise", "onoise_total_mid_uv", 1, 0, "extracted, sim"),
    ("PSRR from avdd, 10 Hz", "dB", "psrr", "psrr_pos_dc_db", 1, 1, "extracted, sim"),
    ("PSRR from avdd, 1 MHz", "dB", "psrr", "psrr_pos_1m_db", 1, 1, "extracted, sim"),
    ("PSRR from avss, 10 Hz", "dB", "psrr", "psrr_neg_dc_db", 1, 1, "extracted, sim"),
    ("PSRR from avss, 1 MHz", "dB", "psrr", "psrr_neg_1m_db", 1, 1, "extracted, sim"),
    ("CMRR, 10 Hz, VDD/2", "dB", "psrr", "cmrr_dc_db", 1, 1, "extracted, sim"),
    ("CMRR, 1 MHz, VDD/2", "dB", "psrr", "cmrr_1m_db", 1, 1, "extracted, sim"),
    ("Output range, gain within 1 %, low end", "V", "swing", "swing_low_v", 1, 3, "extracted, sim"),
    ("Output range, gain within 1 %, high end", "V", "swing", "swing_high_v", 1, 3, "extracted, sim"),
    ("Follower error on the rail-to-rail ramp", "mV", "ramp", "ramp_err_mv", 1, 2, "extracted"),
    ("Start-up to 12 mV after avdd ramps", "us", "powerup", "settle_us", 1, 2, "extracted"),
    ("Supply current, largest at 0.05 V, VDD/2 and VDD-0.05 V", "uA", "idd", "idd_ua", 1, 1, "extracted"),
    ("Tail copy error, N, pin 0.5 V to 2.5 V", "%", "copy", "copy_n_err_pct", 1, 2, "extracted"),
    ("Tail copy error, P, pin 0.5 V to 2.5 V", "%", "copy", "copy_p_err_pct", 1, 2, "extracted"),
    ("Model GBW against transistors, worst", "%", "model", "gbw_error_pct", 1, 2, "model"),
    ("Model phase margin against transistors, largest difference", "deg", "model", "pm_error_deg", 1, 2, "model"),
    ("Model slew rate against transistors, worst", "%", "model", "slew_error_pct", 1, 2, "model"),
]

# the idd bench reads three inputs only; the sentence under the electrical table says where the
# supply current is higher
SUPPLY_NOTE = ("In the upper part of the input range, where the P tail is steered into the N pair,"
               " the supply current is higher than at those three inputs and close to that of"
               " code 001 in the test mode table.")

# test mode at VDD/2 with the register acting at transistor level
TESTMODE = [
    ("Supply current, normal", "uA", "modes_mid", "idd_dvdd_late_ua", 1, 1, "extracted"),
    ("Supply current, 001 N pair only", "uA", "modes_mid", "idd_normal_to_n_only_ua", 1, 1, "extracted"),
    ("Supply current, 010 P pair only", "uA", "modes_mid", "idd_normal_to_p_only_ua", 1, 1, "extracted"),
    ("Supply current, 011 P tail copy", "uA", "modes_mid", "idd_normal_to_p_copy_ua", 1, 1, "extracted"),
    ("Supply current, 100 N tail copy", "uA", "modes_mid", "idd_p_copy_to_n_copy_ua", 1, 1, "extracted"),
    ("Working pair current in 001 and 010, least", "uA", "modes_mid", "working_pair_min_ua", 1, 1, "extracted"),
    ("Switch path current through every code change, largest", "uA", "modes_mid", "switch_peak_ua", 1, 2, "extracted"),
    ("atest current in 011 (out of the pin)", "uA", "modes_mid", "atest_p_copy_ua", 1, 3, "extracted"),
    ("atest current in 100 (out of the pin)", "uA", "modes_mid", "atest_n_copy_ua", 1, 3, "extracted"),
    ("Copy error against one tenth of the tail, pin 0.5 V to 2.5 V", "%", "testpin", "copy_err_pct", 1, 2, "extracted"),
    ("Shifter delay, rising line", "ns", "testmux", "shift_rise_ns", 1, 1, "extracted"),
]

# the drawn input stage alone, biased and loaded by its neighbours
INPUT = [
    ("Input-stage gm max over min, 0.05 V to VDD-0.05 V", "", "inputgm", "gm_ratio", 1, 3, "extracted"),
    ("gm/Id of an N pair device at VDD/2", "1/V", "inputgm", "gm_id_n_mid", 1, 1, "extracted"),
    ("gm/Id of a P pair device at VDD/2", "1/V", "inputgm", "gm_id_p_mid", 1, 1, "extracted"),
    ("Exponent of gm against current, N pair, VDD/2 to top rail", "", "inputgm", "alpha_n", 1, 3, "extracted"),
    ("Exponent of gm against current, P pair, VDD/2 to bottom rail", "", "inputgm", "alpha_p", 1, 3, "extracted"),
]

# rows judged on mismatch samples at ss_cold
SAMPLED = [
    ("Offset sigma, 0.1 V, 40 samples", "mV", "offset_low"),
    ("Offset sigma, VDD/2, 40 samples", "mV", "offset_mid"),
    ("Offset sigma, VDD-0.1 V, 40 samples", "mV", "offset_high"),
    ("Offset sigma, 0.1 V, 200 samples", "mV", "offset_low_pooled"),
    ("Offset sigma, VDD/2, 200 samples", "mV", "offset_mid_pooled"),
    ("Offset sigma, VDD-0.1 V, 200 samples", "mV", "offset_high_pooled"),
    ("Follower DC error, 0.15 V to VDD-0.15 V, worst of 40 samples", "mV", "tracking"),
]


# model parameter units as printed and as tabled, and digits by name
MODEL_UNITS = {"us": "uS", "ua": "uA", "mv": "mV", "ff": "fF", "v": "V", "mohm": "MOhm",
               "kohm": "kOhm", "mhz": "MHz", "": ""}
MODEL_DIGITS = {"gm": 1, "bump": 1, "offset": 2, "cin": 1, "pole": 0, "mirror": 0, "slew": 2,
                "center": 3, "width": 1, "r1": 2, "c1": 1, "cc": 0, "rz": 3, "cf": 1, "gm2": 1,
                "iq": 1, "r2": 1, "c2": 1, "knee": 1, "inversion": 2}
POINT_NAMES = {"low": "0.05 V", "mid": "VDD/2", "high": "VDD-0.05 V"}


def figures(folder):
    values = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match[1]] = float(match[2])
                except ValueError:
                    pass
    return values


def cell(bench, name, corner, scale, digits):
    if bench in EXTRA_BENCHES:
        folder = EXTRA / bench / corner
    elif bench == "inputgm":
        folder = INPUT_RUN / bench / corner
    else:
        folder = RUN / bench / corner
    if not folder.is_dir():
        return "not run"

    # a run that ngspice stopped may still have printed stale figures
    log = folder / "run.log"
    if log.is_file() and "Timestep too small" in log.read_text():
        return "stopped"
    values = figures(folder)
    if name not in values:
        raise SystemExit(f"{bench} at {corner} printed no {name}")
    return f"{values[name] * scale:.{digits}f}"


def table(header, rows):
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def sampled_rows():
    path = RUN / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path} not found")
    rows = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            rows[(row["row"], row["where"])] = row["value"]
    result = []
    for label, unit, name in SAMPLED:
        matches = [float(value) for (row, where), value in rows.items() if row == name]
        if not matches:
            raise SystemExit(f"row {name} is not in {path}")

        # a sigma row has one value, a row held in every sample has one a sample
        result.append([label, unit, f"{max(matches):.2f}", "extracted"])
    return result


def corner_rows(entries):
    rows = []
    for label, unit, bench, name, scale, digits, view in entries:
        rows.append([label, unit] + [cell(bench, name, corner, scale, digits) for corner in CORNERS]
                    + [view])
    return rows


def model_parameter_rows():
    rows = []
    for name in PARAMETERS:
        key = name if name in UNITS else name.split("_")[0]
        unit, _ = UNITS[key]
        printed = f"{name}_{unit}" if unit else name
        rows.append([name, MODEL_UNITS[unit]]
                    + [cell("model", printed, corner, 1, MODEL_DIGITS[key]) for corner in CORNERS])
    return rows


def model_loop_rows():
    rows = []
    for corner in CORNERS:
        for point in COMMON_MODES:
            entries = [("gbw_model", "mhz", 2), ("gbw_transistor", "mhz", 2), ("gbw_error", "pct", 2),
                       ("pm_model", "deg", 1), ("pm_transistor", "deg", 1), ("pm_error", "deg", 1)]
            values = [cell("model", f"{name}_{point}_{unit}", corner, 1, digits)
                      for name, unit, digits in entries]
            rows.append([corner, POINT_NAMES[point]] + values)
    return rows


def model_slew_rows():
    rows = []
    for corner in CORNERS:
        values = []
        for edge in ("rise", "fall"):
            values += [cell("model", f"slew_model_{edge}_v_us", corner, 1, 2),
                       cell("model", f"slew_transistor_{edge}_v_us", corner, 1, 2),
                       cell("model", f"slew_error_{edge}_pct", corner, 1, 2)]
        rows.append([corner] + values)
    return rows


def write_model_tables():
    text = [".. generated by scripts/datasheet.py from the model bench's run folders of"
            " signoff run signoff/kunra.toml",
            "",
            table(["Parameter", "Unit"] + list(CORNERS), model_parameter_rows()),
            "",
            ".. loop gain, model and transistors",
            "",
            table(["Corner", "Common-mode", "GBW, model (MHz)", "GBW, transistors (MHz)", "Error (%)",
                   "PM, model (deg)", "PM, transistors (deg)", "Difference (deg)"], model_loop_rows()),
            "",
            ".. full-scale follower steps, model and transistors",
            "",
            table(["Corner", "Rising, model (V/us)", "Rising, transistors (V/us)", "Error (%)",
                   "Falling, model (V/us)", "Falling, transistors (V/us)", "Error (%)"], model_slew_rows()),
            ""]
    MODEL_TARGET.write_text("\n".join(text))
    print(f"wrote {MODEL_TARGET}")


def main():
    if not RUN.is_dir():
        raise SystemExit(f"{RUN} not found: run signoff run signoff/kunra.toml first")
    rows = corner_rows(ELECTRICAL)
    text = [".. generated by scripts/datasheet.py from the run folders of"
            " signoff run signoff/kunra.toml",
            "",
            table(["Parameter", "Unit"] + list(CORNERS) + ["View"], rows),
            "",
            SUPPLY_NOTE,
            "",
            ".. mismatch rows",
            "",
            table(["Parameter, ss_cold", "Unit", "Value", "View"], sampled_rows()),
            "",
            ".. input stage",
            "",
            table(["Input stage alone", "Unit"] + list(CORNERS) + ["View"], corner_rows(INPUT)),
            "",
            ".. test mode",
            "",
            table(["Test mode, VDD/2", "Unit"] + list(CORNERS) + ["View"], corner_rows(TESTMODE)),
            ""]
    TARGET.write_text("\n".join(text))
    print(f"wrote {TARGET}")
    write_model_tables()


if __name__ == "__main__":
    sys.exit(main())
