import pytest

from vilvec.spice import SimulationError, header_at, nominal

SAMPLE = """* typ sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=3 reltol=1e-4 gmin=1e-14
.temp -40
.param vdd=2.375
.param vdd_dig=1.08
"""


def test_nominal_drops_mismatch_and_seed_only():
    text = nominal(SAMPLE)
    assert "mismatch" not in text
    assert "seed" not in text
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs\n" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert ".option reltol=1e-4 gmin=1e-14\n" in text
    assert ".temp -40\n" in text and ".param vdd=2.375\n" in text


def test_nominal_of_a_corner_run_is_unchanged():
    corner = nominal(SAMPLE)
    assert nominal(corner) == corner


def test_nominal_without_models_fails():
    with pytest.raises(SimulationError):
        nominal(".temp 27\n.param vdd=2.5\n")


def test_header_at_replaces_temperature_and_supplies(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(SAMPLE)
    text = header_at(path, temp=27, vdd=2.5, vdd_dig=1.2)
    assert ".temp 27\n" in text and ".param vdd=2.5\n" in text and ".param vdd_dig=1.2\n" in text
    assert "seed=3" in text


def test_header_at_without_its_lines_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib /kit/models/cornerRES.lib res_typ\n")
    with pytest.raises(SimulationError):
        header_at(path, temp=27)
