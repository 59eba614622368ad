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
 bias: regulated PTAT core with start-up; PTAT for the VGAs, flat for inbuf, slightly rising for the driver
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
each VGA, 400 uA temperature-flat (PTAT plus Vbe/R) for the input buffer, and
200 uA at 27 C for the driver, with twice the PTAT share of a flat output so
that it rises about 0.15% a degree. The rise holds the driver's gain at 85 C
while its cascode swing stays small at -40 C. A 1 nH inductor across the
driver's bases tunes out most of its input capacitance on the summing load.

## Results

The extracted-core figures are from `signoff run signoff/vilvec.toml`, run by
`bash .ci/run` on a clean clone on 2026-12-21 (commit "Pending:
polyphase_load attempts as recorded"; the commits after it change only
documents). In that run the core is the extracted drawn core and the input buffer, driver and bias
are their schematics. The schematic column is from `signoff sim
signoff/vilvec.toml function --corner slow_cold --schematic` on an earlier
version of the same circuit (before the drivers were resized for the drawn
core); no other row was run on the schematic core. Each figure is the worst
over 24.00, 24.125 and 24.25 GHz. The corners are typ (tt, 2.5 V, 27 C),
slow_cold (ss, 2.375 V, -40 C) and fast_hot (ff, 2.625 V, 85 C). The verdict
of the run is SIGNOFF OPEN for the macro and SIGNOFF PASS for the core:
every row that fails is on the pending list.

| row | limit | schematic | extracted core, typ | extracted core, worst corner |
|---|---|---|---|---|
| RMS phase error, 32 states, top 8 magnitudes, after trim | at most 4 deg | | 1.11 deg | 1.11 deg (typ) |
| RMS gain error, same states | at most 0.7 dB | | 0.152 dB | 0.152 dB (typ) |
| quadrature error after trim | at most 2 deg | | 1.53 deg | 1.53 deg (typ) |
| full-scale transducer gain | at least 3 dB | | 7.17 dB | 5.17 dB (slow_cold) |
| RMS phase error, 5 mismatch samples at typ | at most 4 deg | | | 1.77 deg |
| RMS gain error, 5 mismatch samples at typ | at most 0.7 dB | | | 0.38 dB |
| quadrature error, 5 mismatch samples at typ | at most 2 deg | | | 1.58 deg |
| residual at zero magnitude, 20 mismatch samples, before trim | at most -25 dB | | | -30.7 dB |
| output 1 dB compression at full scale | at least -3 dBm | | -0.22 dBm | -2.54 dBm (slow_cold) |
| largest Vce of any npn13G2 at 2.625 V | at most 1.5 V | | | 1.42 V (fast_hot) |
| supply power | at most 100 mW | | 89.9 mW | |
| whole macro with the decoder: states within half a step | 32 | 32 (slow_cold) | 32 | 32 (every corner) |
| bias loop phase margin | at least 45 deg | | | 87.9 deg (fast_hot) |
| bias start-up settling | at most 5 us | | 0.84 us | 1.26 us (slow_cold) |
| decoder mismatches against its reference model | 0 | | 0 (RTL) | |
| decoder outputs unknown after reset | 0 | | 0 (RTL) | |
| core alone: RMS phase error, 32 full-scale states (core configuration) | at most 4 deg | | 0.75 deg | 0.76 deg (fast_hot) |
| RMS phase error, 64 states (stretch) | at most 2 deg | | 1.10 deg | 1.10 deg (typ) |
| output 1 dB compression (stretch) | at least +2 dBm | | -0.22 dBm | -2.54 dBm (slow_cold) |
| phase trim reach, code 0 / code 15 (our rows) | -10 / +10 deg | | | -11.08 deg (slow_cold) / +12.14 deg (fast_hot) |
| gain trim reach, code 0 / code 7 against code 4 (our rows) | -1.2 / +1.2 dB | | | -1.47 / +1.31 dB (fast_hot) |
| every bias output against its nominal value, 20 samples (our row) | within 10% | | | 7.6% |
| settling after a word change (our row) | at most 0.4 ns | 0.65 ns (slow_cold) | **0.77 ns** | **0.96 ns (slow_cold)** |
| transient against AC in the window (our row) | at most 0.5 deg | 1.78 deg (slow_cold) | **3.2 deg** | **99.9 deg (slow_cold)** |
| wiring on a polyphase output / a summing node (our rows) | 42 / 29 fF | | **51.6** / 27.9 fF | |

Bold figures miss their limit. The core alone is judged by `signoff run
signoff/core.toml` in the same CI run: DRC, LVS and extraction pass and the
planted layout fault is caught by LVS. The model agreement row and the
decoder's flow rows have no bench yet.

The quadrature error after trim is 1.53 deg where it was 0.64 deg before the
phase trim bank grew. A trim step is now about 1.5 deg, so trim can leave up
to 0.75 deg of the mean quadrature error over the three frequencies it
measures. At slow_cold the states are still moving when their measuring
window opens, 0.5 ns after a word change, because the pin and the driver
stages take 0.29 to 0.42 ns from the word to a switch gate there (an 8 ns
copy of the function deck). Every state still lands within half a step,
3.2 deg at worst (slow_cold). These misses, and every part not built yet,
are listed in `signoff/pending` with their figures and reasons, and
`doc/design_notes.rst` has the attempts so far.

The [vilvec datasheet](doc/datasheet.md) gives every row at each corner with its source and run,
every state, the area and the plots. It is generated by `make datasheet` from the last whole
sign-off run of both configurations.

## Drawn core

The core (polyphase network, both VGAs with their DACs and switch drivers,
and the summing load) is drawn by `layout/core.py` on the kit's PCells,
symmetric about one axis, with common-centroid DACs. It measures 455 by
205 um (93,450 um2, `core.area_um2`) and passes DRC and LVS. Its floorplan,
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
took 31.7 minutes on 8 cores and 172 CPU minutes (user time, 2026-12-21, the
run of the results above), against the 30 minutes and 150 CPU minutes it aims
at. The two configurations run side by side. The table gives the wall minutes
of each run in that CI run, with up to nine runs sharing the eight cores, so
each is an upper bound on its CPU time.

| bench | runs | minutes a run |
|---|---|---|
| states | 3 corners, 5 samples | 12.3 (typ), 20.3 (slow_cold), 17.4 (fast_hot), 7.1 to 8.9 a sample |
| function | 3 corners | 14.7 to 15.6 |
| compression | 3 corners and 3 at 2.625 V | 2.2 to 2.8 |
| core_states (core configuration) | 3 corners | 1.6 to 2.3 |
| startup, and its planted fault | 3 corners each | 1.7 to 3.0 |
| null | 20 samples | 0.2 to 0.4 |
| bias_loop, decoder, core_load | 3, 1, 1 | up to 0.4 |

Each AC point of the states bench still finds its operating point from zero
through gmin stepping, about 600 Newton iterations at slow_cold, and states
at slow_cold takes 15.4 CPU minutes when it runs alone. The function bench
spends most of its time in the 37 ns transient, where loading the device
models took three quarters of the time in a 4 ns copy of its deck. We found
no way to reach 30 minutes and 150 CPU minutes without dropping a row, a
corner or a state, and none was dropped. On a 2-core machine the 172 CPU
minutes would take about 90 minutes, an estimate from the CPU time, not a
run.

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
