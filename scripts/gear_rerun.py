"""Runs one code change of a modes deck again with gear of the second order.

The deck of a signoff run folder runs as it is (backward Euler) up to a little
before the change, every node voltage is taken from its last point, and the
change then runs from that state with gear of the second order at each step
limit. The largest current of either switch path over the window is printed
for each run.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from kunra.model import kit_osdi  # noqa: E402
from kunra.ngdata import read_wrdata, require  # noqa: E402
from kunra.post import DVDD_LEAD  # noqa: E402
from kunra.stimulus import DWELL, REDUCED, changes  # noqa: E402

# the state is taken this long ahead of the tester's first edge of the change
AHEAD = 0.2e-6

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?$", re.IGNORECASE)
PWL = re.compile(r"PWL\((.*?)\)", re.IGNORECASE | re.DOTALL)


def seconds(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"not a time: {text}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def joined(text):
    """Deck text with continuation lines joined."""
    return re.sub(r"\n\+", " ", text)


def shifted(points, start):
    """PWL points from start on, moved so that start becomes zero; the level at
    start must be flat, because levels may be expressions."""
    words = points.split()
    if len(words) % 2:
        raise ValueError("odd number of PWL entries")
    pairs = [(seconds(words[k]), words[k + 1]) for k in range(0, len(words), 2)]
    before = [pair for pair in pairs if pair[0] <= start]
    after = [pair for pair in pairs if pair[0] > start]
    if not before:
        raise ValueError("PWL begins after the start")
    if after and before[-1][1] != after[0][1] and after[0][0] - start < 1e-6:
        raise ValueError(f"start {start:g} s falls on an edge")
    level = before[-1][1]
    moved = [(0.0, level)] + [(time - start, value) for time, value in after]
    return " ".join(f"{time * 1e9:.3f}n {value}" for time, value in moved)


def body(deck):
    """The deck without its control section, its save lines and its .end."""
    text = joined(deck)
    text = re.sub(r"^\.control.*?^\.endc\s*$", "", text, flags=re.M | re.S)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    return text


def run(folder, name, text):
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(init + [f"osdi {path}" for path in kit_osdi()]) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"timestep too small|aborted|^\s*error", log, re.I | re.M):
        raise RuntimeError(f"{name}: ngspice failed, see {folder / (name + '.log')}")


def state_lines(folder, start):
    """.ic lines from the last point of the run up to start."""
    data = read_wrdata(folder / "state.txt")
    lines = []
    for name, values in data.items():
        node = re.fullmatch(r"v\((.+)\)", name)
        node = node.group(1) if node else name
        if name != "time" and "#" not in node and "[" not in node:
            lines.append(f".ic v({node})={values[-1]:.9g}")
    if len(lines) < 50:
        raise RuntimeError("too few node voltages in the saved state")
    return lines


def peak_change(folder, name=None):
    """The named change, or the one in whose window the deck's largest switch current lies."""
    data = read_wrdata(folder / "modes.txt")
    time, iswn, iswp = require(data, "time", "iswn", "iswp")
    steps = changes(REDUCED)
    peak = np.maximum(np.abs(iswn), np.abs(iswp))
    peak[time < steps[0][2] - DVDD_LEAD] = 0
    starts = [start for start, *_ in REDUCED]
    names = [change[3] for change in REDUCED]
    if name is None:
        moment = time[int(np.argmax(peak))]
        index = max(k for k, start in enumerate(starts) if start <= moment)
    elif name in names:
        index = names.index(name)
    else:
        raise SystemExit(f"no change {name}; the changes are {', '.join(names)}")
    window = (time >= starts[index]) & (time < starts[index] + DWELL)
    return starts[index] - AHEAD, DWELL, names[index], float(peak[window].max())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="signoff run folder of a modes deck, run through")
    parser.add_argument("--limits", default="20n,5n,1n")
    parser.add_argument("--change", help="name of the change; by default the one with the peak")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    deck = (folder / "run.sp").read_text()
    text = body(deck)
    start, length, name, peak = peak_change(folder, arguments.change)
    print(f"{folder.parent.name} {folder.name}: peak {peak * 1e6:.3f} uA in {name}, "
          f"state taken at {start * 1e6:g} us")

    # the deck as it is up to the start, every node kept for the last few points
    prefix = text + f"""
.control
set wr_vecnames
set wr_singlescale
tran 10n {start:.9g} {start - 60e-9:.9g} 20n
wrdata state.txt all
.endc
.end
"""
    run(folder, "rerun_state", prefix)
    initial = state_lines(folder, start)

    # the change from that state, with gear of the second order
    moved = PWL.sub(lambda found: f"PWL({shifted(found.group(1), start)})", text)
    moved = re.sub(r"^\.options?\b.*maxord=1.*$", lambda found: found.group(0).replace("maxord=1", "maxord=2"),
                   moved, flags=re.M | re.I)
    for limit in arguments.limits.split(","):
        name = f"rerun_{limit}"
        deck_text = moved + "\n".join(initial) + f"""
.control
set wr_vecnames
set wr_singlescale
save Vswn#branch Vswp#branch
tran 0.1n {length:.9g} 0 {limit}
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata {name}.txt iswn iswp
.endc
.end
"""
        run(folder, name, deck_text)
        iswn, iswp = require(read_wrdata(folder / f"{name}.txt"), "iswn", "iswp")
        rerun = max(abs(iswn).max(), abs(iswp).max())
        print(f"  gear of the second order, {limit} step limit: switch peak {rerun * 1e6:.3f} uA")


if __name__ == "__main__":
    main()
