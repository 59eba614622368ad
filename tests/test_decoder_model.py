import math

import pytest

from vilvec.decoder_model import decode, linear_curve, read_gain_curve, rom, word
from vilvec.measure import MeasurementError


def test_linear_curve_gives_rounded_products():
    table = rom(linear_curve())
    assert table[15][0] == 127
    assert table[15][16] == 0
    assert table[15][8] == round(127 * math.cos(math.pi / 4))
    assert table[9][0] == round(127 * 10 ** (-6 / 20))


def test_compressed_curve_asks_for_lower_codes():
    compressed = [code / (1 + 0.7 * code / 127) * 1.7 / 127 for code in range(128)]
    assert word(compressed, 0.5) < round(127 * 0.5)
    assert word(compressed, 1.0) == 127


@pytest.mark.parametrize("phase, expected", [
    (0, (0, 127, 0, 0)), (16, (0, 0, 0, 127)), (32, (1, 127, 0, 0)), (48, (0, 0, 1, 127)),
    (8, (0, 90, 0, 90)), (40, (1, 90, 1, 90)), (24, (1, 90, 0, 90)), (56, (0, 90, 1, 90)),
])
def test_quadrants_and_signs(phase, expected):
    assert decode(rom(linear_curve()), phase, 15, 0) == expected


def test_mute_and_zero_words_have_sign_zero():
    table = rom(linear_curve())
    assert decode(table, 40, 15, 1) == (0, 0, 0, 0)
    assert decode(table, 16, 15, 0)[0] == 0


def test_curve_file_must_be_whole(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("code,gain_db,phase_deg\n" + "".join(f"{c},{c / 10},0\n" for c in range(127)))
    with pytest.raises(MeasurementError):
        read_gain_curve(path)
    path.write_text("code,gain_db,phase_deg\n" + "".join(f"{c},x,0\n" for c in range(128)))
    with pytest.raises(MeasurementError):
        read_gain_curve(path)
