# vilvec

vilvec is a 24 GHz Cartesian vector modulator hard macro on IHP SG13G2 for one
element of a phased-array transmitter. It sets the phase of the element in 32
steps (a 6-bit code, with bit 0 tied low for 5-bit use) and its magnitude in
16 steps of 1 dB, and ends in a driver for the element's power amplifier.
The input is split into I and Q by a polyphase network, each half is weighted
and signed by a Gilbert-cell VGA, the two currents are summed in one load,
and a cascode stage drives 100 ohm differential through a lumped low-pass
match.

```
                   +--------+   I   +-------+
 rf_in   100 ohm   | inbuf  |--+--->| vga_i |---+
 (diff) ---------->| EF x2  |  |    +-------+   |   summing    +------------------+
                   +--------+  |                +-- load ----->| driver           |---> rf_out
                       polyphase (2 RC-CR)      |   (core)     | AC-coupled pair, |     100 ohm
                       4-bit phase trim         |              | cascode, 10 mA,  |     (diff)
                               |    Q   +-------+              | low-pass match   |
                               +------->| vga_q |--+           +------------------+
                                        +-------+   3-bit gain trim on Q
 bias: regulated PTAT core with start-up; PTAT currents for the VGAs, flat ones for inbuf and driver
 decoder (SystemVerilog, 1.2 V): phase, magnitude, mute, trims --> I and Q words (sign + 7-bit magnitude)
```

The VGAs steer their tail current instead of switching it. Each DAC bit sends
its current either to the signal pair or to two tied-collector dummy pairs on
their own tails, so the gm-stage current, the input capacitance seen by the
polyphase network and the load current do not move with the code. Only the
signal part moves, so a trim taken on four full-scale states and the null
state holds for every state. The decoder's magnitude ROM inverts the VGA's
simulated gain against code, which removes the compression of the gain law.

The bias holds its currents under the PDK's mismatch. Its PTAT core is eight
Nx = 1 devices against eight Nx = 8 devices, sensed through PMOS followers
that carry no core current, and every output is a PMOS copy: 120 uA PTAT for
each VGA, 100 uA and 200 uA temperature-flat (PTAT plus Vbe/R) for the input
buffer and the driver. Over 20 mismatch samples every output stays within
7.6% of its nominal value.

## Results

Figures are from `signoff run signoff/vilvec.toml`, run by `bash .ci/run` on
a clean clone on 2026-12-21, on the schematic (the core is not drawn yet).
Each is the worst over 24.00, 24.125 and 24.25 GHz. The corners are typ (tt,
2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C) and fast_hot (ff, 2.625 V,
85 C). The verdict of that run is SIGNOFF OPEN: every row that fails is on
the pending list.

| row | limit | typ | worst corner | source |
|---|---|---|---|---|
| RMS phase error, 32 states, top 8 magnitudes, after trim | at most 4 deg | 0.57 deg | 0.65 deg (slow_cold) | schematic |
| RMS gain error, same states | at most 0.7 dB | 0.067 dB | 0.093 dB (fast_hot) | schematic |
| quadrature error after trim | at most 2 deg | 0.28 deg | 0.62 deg (slow_cold) | schematic |
| full-scale transducer gain | at least 3 dB | 9.72 dB | 6.50 dB (slow_cold) | schematic |
| RMS phase error, 5 mismatch samples at typ | at most 4 deg | | 1.68 deg | schematic |
| RMS gain error, 5 mismatch samples at typ | at most 0.7 dB | | 0.19 dB | schematic |
| quadrature error, 5 mismatch samples at typ | at most 2 deg | | 0.63 deg | schematic |
| residual at zero magnitude, 20 mismatch samples, before trim | at most -25 dB | -48.8 dB (no mismatch) | -34.2 dB | schematic |
| output 1 dB compression at full scale | at least -3 dBm | -1.06 dBm | **-5.98 dBm (slow_cold)** | schematic |
| largest Vce of any npn13G2 at 2.625 V | at most 1.5 V | 1.43 V | **1.72 V (fast_hot)** | schematic |
| supply power | at most 100 mW | 67.2 mW | | schematic |
| whole macro with the decoder: states within half a step | 32 | 32 | **31 (slow_cold)** | schematic |
| bias loop phase margin | at least 45 deg | 87.4 deg | 86.9 deg (slow_cold) | schematic |
| bias start-up settling | at most 5 us | 0.061 us | 0.068 us (slow_cold) | schematic |
| decoder mismatches against its reference model | 0 | 0 | | RTL (Icarus) |
| decoder outputs unknown after reset | 0 | 0 | | RTL (Icarus) |
| RMS phase error, 64 states (stretch) | at most 2 deg | 0.53 deg | 0.61 deg (slow_cold) | schematic |
| output 1 dB compression (stretch) | at least +2 dBm | -1.06 dBm | -5.98 dBm (slow_cold) | schematic |
| phase trim reach, code 0 / code 15 (our rows) | -10 / +10 deg | -10.28 / +10.58 deg | **-9.44 deg (slow_cold)** | schematic |
| gain trim reach, code 0 / code 7 against code 4 (our rows) | -1.2 / +1.2 dB | -1.62 / +1.37 dB | +1.36 dB (fast_hot) | schematic |

Bold figures miss their limit. The model agreement row and the decoder's
flow rows have no bench yet.

The rows that are not met yet, and every part not built yet, are listed in
`signoff/pending` with the best figure and the reason.

## Drawn core

The core (polyphase network, both VGAs with their DACs and switch drivers,
and the summing load) is drawn by `layout/core.py` on the kit's PCells,
symmetric about one axis, with common-centroid DACs. It measures 428 by
192 um (82,213 um2, `core.area_um2`) and passes DRC and LVS. Its floorplan,
matching and extracted loads are in `doc/layout.rst`.

![core layout](doc/core_layout.png)

Every macro bench simulates the extracted core (capacitance only). Magic
writes each 1.4 um DAC finger as a device of its own, so `make extract`
merges the parallel fingers of each transistor into one instance with the
finger count as `ng` before the benches run; signoff matches that netlist
against the schematic. The raw extraction is in `build/magic/`.

## Use

| command | what it does |
|---|---|
| `make test` | Python tests, then `signoff run` on every configuration in `signoff/` (this is the test command CI runs) |
| `make typ` | the whole-macro benches at the typical corner, printing their figures |
| `make corners` | every specification row at every corner |
| `make trim CORNER=ss` | production trim alone at a process corner (tt, ss or ff) |
| `make rom` | the VGA code bench at typical, then the magnitude ROM from its curve |
| `make layout` | the drawn core from `layout/core.py`, its picture, then DRC, LVS and extraction |
| `make extract` | the drawn core and the extracted netlist the benches simulate |

`make model` and `make datasheet` stop with an error until those parts are
built.

## Tools

The project needs, on the PATH or in the environment:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 with XSPICE `d_cosim` (ivlng) | every simulation |
| Icarus Verilog 13 | decoder bench and decoder co-simulation |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and standard cells |
| Python 3 with NumPy and pytest | benches, trim and tests |
| KLayout's Python module (`$PYTHON_EXE`) | the core's layout script and its picture |

`.ci/run` checks these and installs the Python packages. On a clean clone it
took 32 minutes on 8 cores (224 CPU minutes, 2026-12-21), most of it in the
states, function and compression benches. On a 2-core machine expect about
two hours, an estimate from the CPU time that is close to the CI limit.

## Files

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: inbuf, polyphase, vga, core, driver, inductor_q10, bias, vilvec |
| `benches/` | ngspice decks of the block benches, and the decoder testbenches |
| `vilvec/` | command benches (states, null, compression, function, trim, core_states, core_load), production trim, measurement code, the finger merge of the extracted core |
| `rtl/` | decoder RTL, its generated magnitude ROM and the VGA curve it was made from |
| `layout/` | the script that draws the core |
| `scripts/` | ROM generator |
| `signoff/` | the macro's and the core's configurations, locked limits and the pending list |
| `doc/` | design review table, design notes, the drawn core |
| `tests/` | Python tests; `tests/cases/` holds the inputs written for them, `tests/faults/` the planted faults |
