import pytest

from vilvec.netcap import NetlistError, net_caps

CASES = "tests/cases/"


def caps(name, nets):
    with open(CASES + name) as handle:
        return net_caps(handle, nets)


def test_known_totals_with_either_node_order():
    totals = caps("extracted_caps.spice", ["a", "b", "c"])
    assert totals["a"] == pytest.approx(12e-15, rel=1e-9)
    assert totals["b"] == pytest.approx(7.5e-15, rel=1e-9)
    assert totals["c"] == pytest.approx(0.5e-15, rel=1e-9)


def test_order_of_requested_nets_does_not_matter():
    assert caps("extracted_caps.spice", ["b", "a"]) == caps("extracted_caps.spice", ["a", "b"])


def test_net_without_capacitor_fails():
    with pytest.raises(NetlistError, match="no capacitor on d"):
        caps("extracted_caps.spice", ["a", "d"])


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="not a capacitance"):
        caps("extracted_caps_garbled.spice", ["a"])


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        caps("no_such_netlist.spice", ["a"])


def test_core_lines_take_only_the_core(tmp_path):
    from vilvec.core_load import core_lines

    text = (".subckt other a b\nC9 ip vss 50f\n.ends other\n"
            ".subckt core ip in vss\nC1 ip vss 10f\nC2 in ip 2f\n.ends core\n")
    totals = net_caps(core_lines(text), ["ip", "in"])
    assert totals["ip"] == pytest.approx(12e-15)
    assert totals["in"] == pytest.approx(2e-15)
    with pytest.raises(NetlistError):
        core_lines(".subckt other a\n.ends other\n")
