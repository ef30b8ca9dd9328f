import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kunra.measure import unity_gain  # noqa: E402
from kunra.ngdata import read_wrdata, require  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
VDD = 3.3


def ramp_plot():
    run = RUNS / "kunra.sim.ramp" / "spec" / "ramp" / "tt"
    time, source, out = require(read_wrdata(run / "ramp.txt"), "time", "v(src)", "v(out)")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(time * 1e6, source, label="input")
    top.plot(time * 1e6, out, "--", label="output")
    top.set_ylabel("V")
    top.legend(loc="upper left")
    judged = (source >= 0.15) & (source <= VDD - 0.15)
    bottom.plot(time[judged] * 1e6, (out[judged] - source[judged]) * 1e3)
    bottom.set_ylabel("output - input (mV)")
    bottom.set_xlabel("time (us)")
    figure.suptitle("Follower on a 0 to 3.3 V ramp in 200 us, tt, input stage extracted\n"
                    "signoff sim signoff/kunra.toml ramp --corner tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "ramp_tt.png", dpi=90)


def gbw_plot():
    run = RUNS / "kunra.sim.cmsweep" / "spec" / "cmsweep" / "tt"
    first, last = 0.05, VDD - 0.05
    vcm = first + (last - first) * np.arange(64) / 63
    gbw = []
    pm = []
    for k in range(64):
        freq, gain = require(read_wrdata(run / f"cm_{k}.txt"), "frequency", "t")
        point = unity_gain(freq, gain)
        gbw.append(point[0] / 1e6)
        pm.append(point[1])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(vcm, gbw, "o-", markersize=3)
    top.axhline(8, color="red", linewidth=0.8)
    top.set_ylabel("GBW (MHz)")
    top.set_ylim(0, max(gbw) * 1.2)
    bottom.plot(vcm, pm, "o-", markersize=3)
    bottom.axhline(55, color="red", linewidth=0.8)
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("input common-mode (V)")
    figure.suptitle("GBW and phase margin into 2 pF against common-mode, tt, input stage extracted\n"
                    "signoff sim signoff/kunra.toml cmsweep --corner tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "gbw_cm_tt.png", dpi=90)


def open_loop_plot():
    run = RUNS / "kunra.sim.loop" / "spec" / "loop" / "tt"
    labels = {"low": "0.05 V", "mid": "VDD/2", "high": "VDD-0.05 V"}
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for point, label in labels.items():
        freq, gain = require(read_wrdata(run / f"loop_{point}.txt"), "frequency", "t")
        top.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=label)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.legend(loc="lower left", title="common-mode")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.suptitle("Open-loop response into 2 pF at three common-modes, tt, input stage extracted\n"
                    "signoff sim signoff/kunra.toml loop --corner tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "open_loop_tt.png", dpi=90)


def step_plot():
    run = RUNS / "kunra.sim.step" / "spec" / "step" / "tt"
    time, source, out = require(read_wrdata(run / "step.txt"), "time", "v(src)", "v(out)")
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
    full = time < 11e-6
    left.plot(time[full] * 1e6, source[full], label="input")
    left.plot(time[full] * 1e6, out[full], "--", label="output")
    left.set_xlabel("time (us)")
    left.set_ylabel("V")
    left.legend(loc="center right")
    small = (time >= 13.9e-6) & (time <= 14.4e-6)
    right.plot((time[small] - 14e-6) * 1e9, out[small] * 1e3 - VDD / 2 * 1e3)
    right.set_xlabel("time after 0.1 V step (ns)")
    right.set_ylabel("output - VDD/2 (mV)")
    figure.suptitle("Follower step response into 2 pF, tt, input stage extracted\n"
                    "signoff sim signoff/kunra.toml step --corner tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "step_tt.png", dpi=90)


def noise_plot():
    run = RUNS / "kunra.sim.noise" / "spec" / "noise" / "tt"
    labels = {"low": "0.05 V", "mid": "VDD/2", "high": "VDD-0.05 V"}
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for point, label in labels.items():
        freq, density = require(read_wrdata(run / f"noise_{point}.txt"),
                                "frequency", "inoise_spectrum")
        axis.loglog(freq, density * 1e9, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(title="common-mode")
    axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("Input-referred noise density from .noise, follower, tt, input stage extracted\n"
                    "signoff sim signoff/kunra.toml noise --corner tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "noise_tt.png", dpi=90)


def rejection_plot():
    run = RUNS / "kunra.sim.psrr" / "spec" / "psrr" / "tt"
    labels = {"psrr_pos": "PSRR, avdd", "psrr_neg": "PSRR, avss", "cmrr": "CMRR"}
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for name, label in labels.items():
        freq, response = require(read_wrdata(run / f"{name}.txt"), "frequency", "h")
        axis.semilogx(freq, -20 * np.log10(np.abs(response)), label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.legend()
    axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("Supply and common-mode rejection, follower at VDD/2, tt, input stage extracted\n"
                    "signoff sim signoff/kunra.toml psrr --corner tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "rejection_tt.png", dpi=90)


if __name__ == "__main__":
    ramp_plot()
    gbw_plot()
    open_loop_plot()
    step_plot()
    noise_plot()
    rejection_plot()
