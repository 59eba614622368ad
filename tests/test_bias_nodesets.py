import shutil
from pathlib import Path

import pytest

from vilvec import macro
from vilvec.spice import SimulationError

CASE = Path(__file__).parent / "cases" / "bias_probe_op.txt"


def fake_run(log, raw=CASE):
    """A stand-in for ngspice that copies a raw file where the probe deck writes it."""
    decks = []

    def run(deck, work, name, tolerate=False):
        decks.append(deck)
        if raw is not None:
            shutil.copy(raw, Path(work) / f"{name}.raw")
        return log
    return run, decks


def test_raw_file_values():
    values = macro.read_operating_point(CASE)
    assert len(values) == 7
    assert values["v(xdut.xbias.gate)"] == pytest.approx(1.84281)
    assert values["i(vcc)"] == pytest.approx(-0.0441844)


def test_nodesets_hold_only_bias_nets(tmp_path, monkeypatch):
    run, decks = fake_run("point\n")
    monkeypatch.setattr(macro, "run", run)
    levels = macro.pin_levels((0, 100, 1, 3), 8, 4)
    line = macro.bias_nodesets("* bench\n", levels, 1.2, tmp_path)
    assert line == ".nodeset v(xdut.xbias.xcore.node_a)=0.6207 v(xdut.xbias.gate)=1.84281 v(xdut.xbias.xcore.vbe_r)=0.658096\n"
    assert "alter va_q_sign dc=1.2" in decks[0] and "alter va_i_sign dc=0" in decks[0]
    assert decks[0].index("op\n") < decks[0].index("write bias_probe.raw")


def test_a_transient_operating_point_fails(tmp_path, monkeypatch):
    run, _ = fake_run("Note: Transient op started\n")
    monkeypatch.setattr(macro, "run", run)
    with pytest.raises(SimulationError, match="no DC operating point"):
        macro.bias_nodesets("* bench\n", macro.pin_levels((0, 0, 0, 0), 8, 4), 1.2, tmp_path)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    run, _ = fake_run("", raw=None)
    monkeypatch.setattr(macro, "run", run)
    with pytest.raises(SimulationError, match="missing"):
        macro.bias_nodesets("* bench\n", macro.pin_levels((0, 0, 0, 0), 8, 4), 1.2, tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    short = tmp_path / "short.raw"
    short.write_text("\n".join(CASE.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(SimulationError, match="5 values for 7"):
        macro.read_operating_point(short)
    text = tmp_path / "text.raw"
    text.write_text(CASE.read_text().replace("6.580960000000000e-01", "nonsense"))
    with pytest.raises(SimulationError, match="unreadable"):
        macro.read_operating_point(text)
    plain = tmp_path / "plain.raw"
    plain.write_text("node_a 0.62\n")
    with pytest.raises(SimulationError, match="not an ASCII raw"):
        macro.read_operating_point(plain)


def test_a_probe_without_bias_nets_fails(tmp_path, monkeypatch):
    other = tmp_path / "other.raw"
    other.write_text(CASE.read_text().replace("xdut.xbias.", "xdut.xinbuf."))
    run, _ = fake_run("", raw=other)
    monkeypatch.setattr(macro, "run", run)
    with pytest.raises(SimulationError, match="no bias net"):
        macro.bias_nodesets("* bench\n", macro.pin_levels((0, 0, 0, 0), 8, 4), 1.2, tmp_path)
