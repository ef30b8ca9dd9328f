from pathlib import Path

import pytest

from kunra import stimulus

ROOT = Path(__file__).parent.parent


def test_every_change_once():
    codes = stimulus.every_change()
    pairs = list(zip(codes, codes[1:]))
    assert len(pairs) == 56
    assert len(set(pairs)) == 56
    assert all(before != after for before, after in pairs)
    assert codes[0] == "000"


@pytest.mark.parametrize("kind", ["reduced", "matrix", "testpin"])
def test_changes_in_order(kind):
    result = stimulus.changes(stimulus.SEQUENCES[kind])
    names = [name for name, *_ in result]
    assert len(names) == len(set(names))
    for name, code, moment, judged, settled in result:
        assert moment < judged < settled, name
    settled_times = [settled for *_, settled in result]
    assert settled_times == sorted(settled_times)


def test_load_sees_update_edge():
    # three shift edges at 50, 150, 250 ns and the update edge at 350 ns
    assert stimulus.change_time(10e-6, "load") == pytest.approx(10.35e-6)
    assert stimulus.change_time(60e-6, "reset") == 60e-6


def test_changes_too_close():
    sequence = [(1e-6, "load", "001", "first"), (4e-6, "load", "000", "second")]
    with pytest.raises(ValueError, match="after it settles"):
        stimulus.changes(sequence)


def test_serial_order_of_001():
    # data moves half a period ahead of each rising clock edge, most significant bit first
    sequence = [(1e-6, "dvdd_up", "000", "up"), (10e-6, "load", "001", "load")]
    waves = stimulus.waves(sequence)
    data = waves["Vdin din_src"].points
    clock = waves["Vclk clk_src"].points
    rising = [time for (time, level), (_, before) in zip(clock[1:], clock) if level == "{dvdd}"
              and before == "0"]
    assert [round(t * 1e9) for t in rising] == [10051, 10151, 10251, 10351]

    def level_at(points, t):
        value = points[0][1]
        for time, level in points:
            if time <= t:
                value = level
        return value

    bits = [level_at(data, t - 2e-9) for t in rising[:3]]
    assert bits == ["0", "0", "{dvdd}"]
    update = waves["Vupd upd_src"].points
    assert [level_at(update, t - 2e-9) for t in rising] == ["0", "0", "0", "{dvdd}"]


def test_wave_refuses_past_edge():
    wave = stimulus.Wave("0")
    wave.set(2e-6, "1")
    with pytest.raises(ValueError):
        wave.set(1e-6, "0")


@pytest.mark.parametrize("kind, name", [("reduced", "modes_stimulus.inc"),
                                        ("matrix", "matrix_stimulus.inc"),
                                        ("testpin", "testpin_stimulus.inc")])
def test_committed_stimulus_is_current(kind, name):
    assert (ROOT / "benches" / name).read_text() == stimulus.text(kind)
