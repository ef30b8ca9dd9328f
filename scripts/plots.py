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


if __name__ == "__main__":
    ramp_plot()
    gbw_plot()
