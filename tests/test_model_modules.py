import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODULES = ("inbuf", "polyphase", "vga", "driver")
F0 = 24.125e9

pytestmark = pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")),
                                reason="needs openvaf and ngspice")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    for name in MODULES:
        subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(folder / f"{name}.osdi")],
                       check=True, capture_output=True)
    return folder


def ac(compiled, folder, body, vectors):
    """AC of a small deck at three frequencies; vector name -> complex values."""
    (folder / ".spiceinit").write_text("set num_threads=1\n"
                                       + "".join(f"osdi {compiled / name}.osdi\n" for name in MODULES))
    lines = ["* model module test", body, ".control", "ac lin 3 24e9 24.25e9", "set wr_singlescale",
             "set wr_vecnames"]
    lines += [f"let {name} = {expression}" for name, expression in vectors.items()]
    lines += [f"wrdata out.txt {' '.join(vectors)}", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split() for line in (folder / "out.txt").read_text().splitlines()[1:] if line.strip()]
    data = np.array(rows, dtype=float)
    return data[:, 0], {name: data[:, 1 + 2 * n] + 1j * data[:, 2 + 2 * n] for n, name in enumerate(vectors)}


def expected(gain, angle_deg, freqs, rp=0.1):
    """a x + b x90, where x90 is ddt(x) / w0 through a pole at f0 / rp, corrected to j x at f0."""
    a = gain * math.cos(math.radians(angle_deg))
    b = gain * math.sin(math.radians(angle_deg))
    ratio = freqs / F0
    x90 = (1 + rp * rp) * 1j * ratio / (1 + 1j * rp * ratio) - rp
    return a + b * x90


SOURCE = "vin_p inp 0 dc 0 ac 0.5\nvin_n inn 0 dc 0 ac 0.5 180\n"


def test_driver_gives_its_gain_at_its_angle(compiled, tmp_path):
    body = SOURCE + """rload outp outn 100
.model drv vilvec_driver g_d=3.7 t_d=-40 a_sat=0.2 n=2 alpha=30 beta=1
ndrv inp inn outp outn 0 drv"""
    freqs, out = ac(compiled, tmp_path, body, {"gain": "v(outp) - v(outn)"})
    assert out["gain"][1] == pytest.approx(3.7 * cmath.exp(math.radians(-40) * 1j), rel=1e-6)
    assert out["gain"] == pytest.approx(expected(3.7, -40, freqs), rel=1e-6)


def test_driver_output_is_matched_to_100_ohm(compiled, tmp_path):
    body = SOURCE + """rload outp outn 50
.model drv vilvec_driver g_d=2 t_d=0
ndrv inp inn outp outn 0 drv"""
    _, out = ac(compiled, tmp_path, body, {"gain": "v(outp) - v(outn)"})
    assert abs(out["gain"][1]) == pytest.approx(2 * 2 * 50 / 150, rel=1e-6)


def test_inbuf_terminates_in_100_ohm_and_gives_its_gain(compiled, tmp_path):
    body = """vsrc src 0 dc 0 ac 1
rsrc src inp 100
rret inn 0 1m
.model buf vilvec_inbuf g_in=0.8 t_in=-12 a_sat=0.3 n=3
nbuf inp inn outp outn 0 buf"""
    freqs, out = ac(compiled, tmp_path, body, {"x": "v(inp) - v(inn)", "gain": "(v(outp) - v(outn)) / (v(inp) - v(inn))"})
    assert abs(out["x"][1]) == pytest.approx(0.5, rel=1e-4)
    assert out["gain"] == pytest.approx(expected(0.8, -12, freqs), rel=1e-6)


def pins(values, vdd_dig=1.2):
    return "".join(f"v{name} {name} 0 {vdd_dig if level else 0}\n" for name, level in values.items())


@pytest.mark.parametrize("code", [0, 5, 10, 15])
def test_polyphase_quadrature_follows_its_trim_code(compiled, tmp_path, code):
    r0, rbits, r2, e0, e1, e2 = 0.95, (0.003, 0.007, 0.011, 0.026), 0.0003, 1.5, -1.4, 0.02
    bits = {f"ptrim{bit}": (code >> bit) & 1 for bit in range(4)}
    body = SOURCE + "vdig vdd_dig 0 1.2\n" + pins(bits) + f""".model pp vilvec_polyphase r0={r0} rbit0={rbits[0]}
+ rbit1={rbits[1]} rbit2={rbits[2]} rbit3={rbits[3]} r2={r2} e0={e0} e1={e1} e2={e2}
npp inp inn ip in qp qn ptrim0 ptrim1 ptrim2 ptrim3 vdd_dig 0 pp"""
    _, out = ac(compiled, tmp_path, body, {"in_phase": "v(ip) - v(in)", "quadrature": "v(qp) - v(qn)"})
    assert out["in_phase"] == pytest.approx(np.ones(3), rel=1e-6)
    k = code - 7.5
    ratio = out["quadrature"][1] / out["in_phase"][1]
    r = r0 + sum(weight * (((code >> bit) & 1) - 0.5) for bit, weight in enumerate(rbits)) + r2 * k * k
    assert abs(ratio) == pytest.approx(r, rel=1e-6)
    assert math.degrees(cmath.phase(ratio)) == pytest.approx(90 + e0 + e1 * k + e2 * k * k, abs=1e-5)


def vga_deck(sign, code, gtrim, vdd_dig=1.2):
    bits = {"sign": sign}
    bits.update({f"mag{bit}": (code >> bit) & 1 for bit in range(7)})
    bits.update({f"gtrim{bit}": (gtrim >> bit) & 1 for bit in range(3)})
    return SOURCE + f"vdig vdd_dig 0 {vdd_dig}\n" + pins(bits, vdd_dig) + """rsum_p outp 0 90
rsum_n outn 0 90
.model amp vilvec_vga g=2e-4 k=0.7 w0=1.1 w1=2.3 w2=3.9 w3=8.2 w4=15.6 w5=32.4 w6=63.5
+ f0=-20 f1=4 f2=-1.5 gbit0=0.45 gbit1=0.8 gbit2=1.5 pbit0=0.2 pbit1=-0.3 pbit2=0.6 leak_a=0.03 leak_b=-0.02
namp inp inn outp outn sign mag0 mag1 mag2 mag3 mag4 mag5 mag6 gtrim0 gtrim1 gtrim2 vdd_dig 0 amp"""


WEIGHTS = (1.1, 2.3, 3.9, 8.2, 15.6, 32.4, 63.5)


def vga_expected(sign, code, gtrim):
    c = sum(weight for bit, weight in enumerate(WEIGHTS) if (code >> bit) & 1)
    offsets = [((gtrim >> bit) & 1) - ((4 >> bit) & 1) for bit in range(3)]
    trim_db = sum(weight * offset for weight, offset in zip((0.45, 0.8, 1.5), offsets))
    trim_deg = sum(weight * offset for weight, offset in zip((0.2, -0.3, 0.6), offsets))
    gain = (-1 if sign else 1) * 2e-4 * 10 ** (trim_db / 20) * c / (1 + 0.7 * c / 127)
    angle = math.radians(-20 + 4 * c / 127 - 1.5 * (c / 127) ** 2 + trim_deg)
    return 90 * (gain * cmath.exp(1j * angle) + 2e-4 * (0.03 - 0.02j))


@pytest.mark.parametrize("sign, code, gtrim", [(0, 127, 4), (1, 127, 4), (0, 37, 6), (1, 90, 1), (0, 0, 4)])
def test_vga_gives_its_law_at_its_code(compiled, tmp_path, sign, code, gtrim):
    _, out = ac(compiled, tmp_path, vga_deck(sign, code, gtrim), {"out": "v(outp) - v(outn)"})
    assert out["out"][1] == pytest.approx(vga_expected(sign, code, gtrim), rel=1e-6)


def test_vga_reads_its_pins_at_half_the_digital_supply(compiled, tmp_path):
    _, out = ac(compiled, tmp_path, vga_deck(1, 37, 6, vdd_dig=1.08), {"out": "v(outp) - v(outn)"})
    assert out["out"][1] == pytest.approx(vga_expected(1, 37, 6), rel=1e-6)


def test_driver_compresses_by_the_law_of_its_squared_envelope(compiled, tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + f"osdi {compiled / 'driver.osdi'}\n")
    deck = """* driver compression
vin inp 0 sin(0 0.2 24.125e9)
rret inn 0 1m
rload outp outn 100
.model drv vilvec_driver g_d=2 t_d=0 a_sat=0.2 n=2
ndrv inp inn outp outn 0 drv
.control
tran 0.5p 1n
linearize
let out = v(outp) - v(outn)
wrdata tran.txt out
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "tran.txt")
    late = data[:, 0] > 0.5e-9
    peak = np.max(np.abs(data[late, 1]))
    assert peak == pytest.approx(2 * 0.2 / 2 ** 0.25, rel=0.01)


def test_the_chained_blocks_run_a_transient_from_a_sine_that_starts_at_zero(compiled, tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n"
                                         + "".join(f"osdi {compiled / name}.osdi\n" for name in MODULES))
    deck = """* chained modules in transient
vin inp 0 sin(0 0.01 24.125e9)
rret inn 0 1m
vdig vdd_dig 0 1.2
vhigh high 0 1.2
.model buf vilvec_inbuf g_in=0.8 t_in=-12
.model pp vilvec_polyphase r0=1 e0=0
.model amp vilvec_vga g=1e-4 k=0.8 f0=100
.model drv vilvec_driver g_d=5 t_d=120
nbuf inp inn bp bn 0 buf
npp bp bn ip in qp qn 0 0 0 high vdd_dig 0 pp
namp ip in sp sn 0 high high high high high high high 0 0 high vdd_dig 0 amp
rsp sp 0 90
rsn sn 0 90
ndrv sp sn outp outn 0 drv
rload outp outn 100
.control
tran 0.5p 1n
linearize
let out = v(outp) - v(outn)
wrdata tran.txt out
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0 and "too small" not in run.stdout, run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "tran.txt")
    late = data[:, 0] > 0.5e-9
    peak = np.max(np.abs(data[late, 1]))
    assert peak == pytest.approx(0.01 * 0.8 * 90 * 1e-4 * 127 / 1.8 * 5, rel=0.01)
