"""Tester sequences of the modes benches, typed out as PWL sources."""
import sys
from pathlib import Path

PERIOD = 100e-9
EDGE = 1e-9
DWELL = 10e-6
MARGIN = 0.5e-6
JUDGED = 5e-6
RESET_WIDTH = 1e-6
DVDD_RAMP = 1e-6

# dvdd arrives once the amplifier has settled from its own start-up (avdd over
# the first microsecond, the reference over the second), and tm_rst_n is
# released 2 us after dvdd is up
DVDD_LATE = 6e-6
RELEASE = 9e-6
FIRST_LOAD = 12e-6
CODES = ("000", "001", "010", "011", "100", "101", "110", "111")
NAMES = {"000": "normal", "001": "n_only", "010": "p_only", "011": "p_copy", "100": "n_copy",
         "101": "reserved_5", "110": "reserved_6", "111": "reserved_7"}

# start, action, code after it, name of the change
# the last change brings dvdd back with tm_rst_n held high, so the register comes
# up in whatever state its flops take, and the code is read from its outputs
REDUCED = [
    (DVDD_LATE, "dvdd_up", "000", "dvdd_late"),
    (FIRST_LOAD, "load", "001", "normal_to_n_only"),
    (FIRST_LOAD + 10e-6, "load", "010", "n_only_to_p_only"),
    (FIRST_LOAD + 20e-6, "load", "001", "p_only_to_n_only"),
    (FIRST_LOAD + 30e-6, "load", "000", "n_only_to_normal"),
    (FIRST_LOAD + 40e-6, "load", "010", "normal_to_p_only"),
    (FIRST_LOAD + 50e-6, "load", "000", "p_only_to_normal"),
    (FIRST_LOAD + 60e-6, "load", "010", "again_normal_to_p_only"),
    (FIRST_LOAD + 70e-6, "reset", "000", "reset_from_p_only"),
    (FIRST_LOAD + 80e-6, "load", "011", "normal_to_p_copy"),
    (FIRST_LOAD + 90e-6, "load", "100", "p_copy_to_n_copy"),
    (FIRST_LOAD + 100e-6, "load", "001", "n_copy_to_n_only"),
    (FIRST_LOAD + 110e-6, "dvdd_down", "000", "dvdd_absent"),
    (FIRST_LOAD + 120e-6, "dvdd_up_reset_high", "random", "dvdd_reset_high"),
]


def every_change(start="000"):
    """Codes in an order that passes every ordered pair of distinct codes exactly once."""
    left = {code: [other for other in CODES if other != code] for code in CODES}
    stack = [start]
    circuit = []
    while stack:
        code = stack[-1]
        if left[code]:
            stack.append(left[code].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def matrix():
    """Every code-to-code change, then a reset and dvdd dropped, after dvdd comes up late."""
    sequence = [(DVDD_LATE, "dvdd_up", "000", "dvdd_late")]
    codes = every_change()
    time = FIRST_LOAD
    for before, after in zip(codes, codes[1:]):
        sequence.append((time, "load", after, f"{NAMES[before]}_to_{NAMES[after]}"))
        time += DWELL
    sequence.append((time, "load", "001", "again_normal_to_n_only"))
    sequence.append((time + DWELL, "reset", "000", "reset_from_n_only"))
    sequence.append((time + 2 * DWELL, "load", "010", "again_normal_to_p_only"))
    sequence.append((time + 3 * DWELL, "dvdd_down", "000", "dvdd_absent"))
    sequence.append((time + 4 * DWELL, "dvdd_up_reset_high", "random", "dvdd_reset_high"))
    return sequence


# the tail copies on the test pin, each held for the five pin levels of the testpin deck
# dvdd comes up earlier here, because the first copy is loaded at 10 us and no
# switch path is judged in this deck
TESTPIN = [
    (4e-6, "dvdd_up", "000", "dvdd_late"),
    (10e-6, "load", "011", "normal_to_p_copy"),
    (30e-6, "load", "100", "p_copy_to_n_copy"),
]

SEQUENCES = {"reduced": REDUCED, "matrix": matrix(), "testpin": TESTPIN}


def end_of(sequence):
    if sequence is TESTPIN:
        return 50e-6
    return sequence[-1][0] + DWELL


def change_time(start, action):
    """Instant at which the analog sees the new code."""
    if action == "load":
        # three shift edges, then the update edge
        return start + 3.5 * PERIOD
    return start


def changes(sequence=REDUCED):
    """(name, code, change time, judged time, settled time) for every change.

    A code counts as settled just ahead of the next change of the sequence.
    """
    result = []
    ends = [start for start, *_ in sequence[1:]] + [end_of(sequence)]
    for (start, action, code, name), end in zip(sequence, ends):
        moment = change_time(start, action)
        judged = moment + JUDGED
        settled = end - MARGIN
        if judged >= settled:
            raise ValueError(f"{name}: judged at {judged:g} s, after it settles")
        result.append((name, code, moment, judged, settled))
    return result


class Wave:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level, edge=EDGE):
        last_time, last_level = self.points[-1]
        if time <= last_time:
            raise ValueError(f"edge at {time:g} s is not after {last_time:g} s")
        if level != last_level:
            self.points += [(time, last_level), (time + edge, level)]

    def pwl(self, name, node):
        words = " ".join(f"{time * 1e9:.3f}n {level}" for time, level in self.points).split(" ")
        lines = [" ".join(words[k:k + 8]) for k in range(0, len(words), 8)]
        return f"{name} {node} 0 PWL(" + "\n+ ".join(lines) + ")"


def waves(sequence):
    low, high = "0", "{dvdd}"
    supply = Wave(low)
    reset = Wave(low)
    clock = Wave(low)
    data = Wave(low)
    update = Wave(low)
    for start, action, code, _ in sequence:
        if action == "dvdd_up":
            supply.set(start, high, DVDD_RAMP)
            reset.set(RELEASE, high)
        elif action == "dvdd_up_reset_high":
            if reset.points[-1][1] != high:
                raise ValueError(f"tm_rst_n is not high ahead of {start:g} s")
            supply.set(start, high, DVDD_RAMP)
        elif action == "dvdd_down":
            supply.set(start, low, DVDD_RAMP)
        elif action == "reset":
            reset.set(start, low)
            reset.set(start + RESET_WIDTH, high)
        elif action == "load":
            # data moves half a period ahead of each rising edge, msb first
            for k, bit in enumerate(code):
                data.set(start + k * PERIOD, high if bit == "1" else low)
                clock.set(start + (k + 0.5) * PERIOD, high)
                clock.set(start + (k + 1) * PERIOD, low)
            update.set(start + 3 * PERIOD, high)
            data.set(start + 3 * PERIOD + EDGE * 4, low)
            clock.set(start + 3.5 * PERIOD, high)
            clock.set(start + 4 * PERIOD, low)
            update.set(start + 4.5 * PERIOD, low)
        else:
            raise ValueError(f"unknown action {action}")
    return {"Vdvdd dvdd": supply, "Vrst rst_src": reset, "Vclk clk_src": clock,
            "Vdin din_src": data, "Vupd upd_src": update}


def text(kind):
    sequence = SEQUENCES[kind]
    lines = [f"* generated by kunra/stimulus.py {kind}: tester sequence of the modes benches",
             f".param stop={end_of(sequence) * 1e6:g}u"]
    for label, wave in waves(sequence).items():
        name, node = label.split()
        lines.append(wave.pwl(name, node))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in SEQUENCES:
        sys.exit("usage: python3 -m kunra.stimulus " + "|".join(SEQUENCES) + " FILE")
    Path(sys.argv[2]).write_text(text(sys.argv[1]))
