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
