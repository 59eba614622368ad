import math

import numpy as np
import pytest

from vilvec import macro, model
from vilvec.decoder_model import decode, linear_curve, rom
from vilvec.measure import MeasurementError

FREQUENCY = macro.FREQUENCIES[model.CENTRE]


def table():
    words = rom(linear_curve())
    return {(phase, mag): decode(words, phase, mag, 0) for phase in range(64) for mag in range(16)}


def test_parameter_points_hold_the_trim_tables_and_each_bit_alone():
    points = dict(model.parameter_points(table()))
    assert len(points) == 1 + 32 + 8 + 2 + 2 * (7 + len(model.LAW_CODES))
    assert points["null"]["i_mag6"] == 0 and points["null"]["q_mag6"] == 0
    for bit in range(7):
        levels = points[f"ic{1 << bit}"]
        assert [levels[f"i_mag{n}"] for n in range(7)] == [int(n == bit) for n in range(7)]
        assert not any(levels[f"q_mag{n}"] for n in range(7)) and levels["i_sign"] == 0
    assert points["pq3"]["ptrim0"] == 1 and points["pq3"]["ptrim2"] == 0 and points["pq3"]["gtrim2"] == 1
    assert points["i_neg"]["i_sign"] == 1 and points["q_neg"]["q_sign"] == 1
    positive = [label for label in points if label not in ("i_neg", "q_neg")]
    assert not any(points[label]["i_sign"] or points[label]["q_sign"] for label in positive)


def waves(path, gains, drop=None):
    """A stepped-level transient whose blocks have the given complex gain at each level."""
    time = np.arange(0, (len(model.LEVELS_DBM) * model.LEVEL_PERIODS + 0.25) / FREQUENCY, 0.25e-12)
    columns = {name: np.zeros_like(time) for name in ("level_in", "level_buf", "level_sum", "level_out")}
    for index, level in enumerate(model.LEVELS_DBM):
        inside = (time >= index * model.LEVEL_PERIODS / FREQUENCY) & (time < (index + 1) * model.LEVEL_PERIODS / FREQUENCY)
        amplitude = 0.05 * 10 ** (level / 20)
        total = 1.0
        for name, gain in zip(("level_in", "level_buf", "level_sum", "level_out"), [1.0] + list(gains[index])):
            total *= gain
            columns[name][inside] = amplitude * abs(total) * np.cos(2 * np.pi * FREQUENCY * time[inside]
                                                                 + np.angle(total))
    if drop:
        del columns[drop]
    header = "time " + " ".join(columns)
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=header, comments="")
    return path


def test_level_tones_give_each_block_at_each_level(tmp_path):
    gains = [(0.75 * np.exp(-0.3j), 0.03 * np.exp(2.2j), 6.3 * np.exp((2.2 - 0.02 * index) * 1j) / (1 + 0.1 * index))
             for index in range(len(model.LEVELS_DBM))]
    tones = model.level_tones(waves(tmp_path / "levels.txt", gains))
    for index, level in enumerate(tones):
        assert abs(level["in"]) == pytest.approx(0.05 * 10 ** (model.LEVELS_DBM[index] / 20), rel=1e-3)
        assert level["buf"] / level["in"] == pytest.approx(gains[index][0], rel=1e-3)
        assert level["out"] / level["sum"] == pytest.approx(gains[index][2], rel=1e-3)
    top = tones[-1]["out"] / tones[-1]["sum"] / (tones[0]["out"] / tones[0]["sum"])
    assert 20 * math.log10(abs(top)) == pytest.approx(-20 * math.log10(1.4), abs=0.01)


def test_level_tones_refuse_a_missing_probe(tmp_path):
    gains = [(1.0, 1.0, 1.0)] * len(model.LEVELS_DBM)
    with pytest.raises(MeasurementError, match="sum"):
        model.level_tones(waves(tmp_path / "levels.txt", gains, drop="level_sum"))
