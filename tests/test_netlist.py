import pytest

from vilvec.netlist import devices

TEXT = """
.subckt pair a b vss
xq1 a b tail vss npn13G2 Nx=2 $ two fingers
xq2 b a tail vss npn13G2
+ Nx=2
xr tail vss vss rppd w=1u l=2u ; bias
.ends pair
.subckt top p n vss
x1 p n vss pair
x2 n inner vss pair
.ends top
"""


def test_devices_are_found_with_global_node_names():
    found = dict(devices(TEXT, "top", "xdut", ["rf_p", "rf_n", "0"], "npn13g2"))
    assert found["xdut.x1.xq1"] == ["rf_p", "rf_n", "xdut.x1.tail", "0"]
    assert found["xdut.x2.xq2"] == ["xdut.inner", "rf_n", "xdut.x2.tail", "0"]
    assert len(found) == 4


def test_points_with_a_transient_operating_point_are_flagged():
    from vilvec.spice import transient_op_points
    log = ("header\npoint s0_8\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "point s2_8\nWarning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\npoint s4_8\nError: The operating point could not be simulated\n"
           "point s6_8\n")
    assert transient_op_points(log, ["s0_8", "s2_8", "s4_8", "s6_8"]) == {"s2_8", "s4_8"}
    assert transient_op_points(log, ["s0_8"]) == set()


def test_failed_ac_blocks_count_as_missing(tmp_path):
    from vilvec.measure import MeasurementError
    from vilvec.spice import read_complex_blocks
    import pytest
    path = tmp_path / "results.txt"
    path.write_text(
        " frequency       s0_8            s0_8\n 2.4e10 1 2\n 2.4125e10 1 2\n 2.425e10 1 2\n"
        " xdut.top_a s2_8\n 1.28 0.1\n"
        " frequency       s4_8            s4_8\n 2.4e10 3 -1\n 2.4125e10 3 -1\n 2.425e10 3 -1\n")
    found = read_complex_blocks(path, ["s0_8", "s2_8", "s4_8"], partial=True)
    assert sorted(found) == ["s0_8", "s4_8"]
    assert found["s4_8"][1] == (2.4125e10, 3 - 1j)
    with pytest.raises(MeasurementError):
        read_complex_blocks(path, ["s0_8", "s2_8"])
    path.write_text(" frequency s0_8 s0_8\n 2.4e10 1 x\n")
    with pytest.raises(MeasurementError):
        read_complex_blocks(path, ["s0_8"], partial=True)


FLAT = """
.subckt top p n vss
Xx1_xq1 p n x1_tail vss npn13g2 nx=2
Xx1_xq2 n p x1_tail vss npn13g2 nx=2
Xx2_xq1 n inner x2_tail vss npn13g2 nx=2
.ends top
"""


def test_short_device_count_fails():
    from vilvec.netlist import count_in, require_all
    from vilvec.spice import SimulationError

    assert count_in(TEXT, "top", "npn13g2") == 4
    found = devices(FLAT, "top", "xdut.xcore", ["rf_p", "rf_n", "0"], "npn13g2")
    assert len(found) == 3
    with pytest.raises(SimulationError, match="3 npn13g2 found"):
        require_all(found, "xdut.xcore", TEXT, "top", "npn13g2")
    assert require_all(found + [("xdut.xcore.xx2_xq2", [])], "xdut.xcore", TEXT, "top", "npn13g2") == (4, 4)
    with pytest.raises(SimulationError):
        count_in(TEXT, "nocell", "npn13g2")
