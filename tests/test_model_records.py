import pytest

from vilvec import macro
from vilvec.measure import MeasurementError
from vilvec.model_records import bench, fitted_run

HEADER = """* slow_cold
.lib /kit/models/cornerHBT.lib hbt_wcs
.option seed=1 reltol=1e-4
.temp -40
.param vdd=2.375
.param vdd_dig=1.08
"""


def run_folder(tmp_path, log="ptrim_code = 8\ngtrim_code = 5\n", parameters="g_in = 0.75\nt_in = -17.2\n"):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "command.log").write_text(log)
    (tmp_path / "model_parameters.txt").write_text(parameters)
    return tmp_path


def test_a_run_gives_its_parameters_codes_and_conditions(tmp_path):
    parameters, ptrim, gtrim, conditions, vdd_dig = fitted_run(run_folder(tmp_path))
    assert parameters == {"g_in": 0.75, "t_in": -17.2}
    assert (ptrim, gtrim) == (8, 5)
    assert conditions == [".temp -40", ".param vdd=2.375", ".param vdd_dig=1.08"]
    assert vdd_dig == 1.08


def test_a_run_without_its_codes_or_with_garbled_parameters_fails(tmp_path):
    with pytest.raises(MeasurementError, match="gtrim_code"):
        fitted_run(run_folder(tmp_path, log="ptrim_code = 8\n"))
    with pytest.raises(MeasurementError, match="not a model bench run"):
        fitted_run(run_folder(tmp_path, parameters="g_in = lots\n"))
    (tmp_path / "model_parameters.txt").unlink()
    with pytest.raises(MeasurementError, match="not a model bench run"):
        fitted_run(tmp_path)


def test_the_records_deck_holds_no_kit_device_and_every_pin(tmp_path):
    parameters, _, _, conditions, _ = fitted_run(run_folder(tmp_path))
    deck = bench(parameters, conditions)
    assert ".lib" not in deck and "sg13g2" not in deck
    assert all(f"va_{pin} {pin} 0 dc 0" in deck for pin in macro.PINS)
    assert "g_in=0.75" in deck and ".temp -40" in deck
