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

The figures are from `signoff run signoff/vilvec.toml` and `signoff run
signoff/core.toml`, run by `bash .ci/run` on a clean clone on 2026-12-22
(commit "Bias loop bench: time-out 6 minutes, since it takes 2 CPU minutes
at slow_cold"; the commits after it change only documents). In that run the
core is the extracted drawn core, and the input buffer, driver and bias are
their schematics. Each figure is the worst over 24.00, 24.125 and 24.25 GHz.
The corners are typ (tt, 2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C, wcs
passives and HBT), slow_hot (ss, 2.375 V, 85 C, wcs) and fast_hot (ff,
2.625 V, 85 C, bcs). The verdict is SIGNOFF OPEN for the macro, with 31 of
34 items passing and every failure on the pending list, and SIGNOFF PASS
for the core.

| row | limit | typ | worst corner |
|---|---|---|---|
| RMS phase error, 32 states, top 8 magnitudes, after trim | at most 4 deg | 0.55 deg | 1.17 deg (slow_hot) |
| RMS gain error, same states | at most 0.7 dB | 0.076 dB | 0.172 dB (slow_hot) |
| quadrature error after trim | at most 2 deg | 0.44 deg | 0.92 deg (slow_hot) |
| full-scale transducer gain | at least 3 dB | 11.16 dB | 6.08 dB (slow_hot) |
| RMS phase error, 5 mismatch samples at typ | at most 4 deg | | 1.59 deg |
| RMS gain error, 5 mismatch samples at typ | at most 0.7 dB | | 0.37 dB |
| quadrature error, 5 mismatch samples at typ | at most 2 deg | | 0.53 deg |
| residual at zero magnitude, 20 mismatch samples, before trim | at most -25 dB | | -30.7 dB |
| output 1 dB compression at full scale | at least -3 dBm | +1.44 dBm | -0.84 dBm (slow_cold) |
| largest Vce of any npn13G2 at 2.625 V, at -40 C and 85 C | at most 1.5 V | 1.39 V | 1.47 V (ff, -40 C) |
| supply power | at most 100 mW | 89.9 mW | |
| whole macro with the decoder: states within half a step | 32 | 32 | 32 (every corner) |
| bias loop phase margin | at least 45 deg | 88.9 deg | 88.6 deg (fast_hot) |
| bias start-up settling | at most 5 us | 1.44 us | 2.51 us (slow_hot) |
| model against the extracted transistors: phase of the 32 states | at most 2 deg | 0.62 deg | 1.06 deg (slow_hot) |
| model against the extracted transistors: gain of the 32 states (our row) | at most 0.2 dB | 0.134 dB | 0.161 dB (slow_cold) |
| decoder mismatches against its reference model | 0 | 0 (RTL) | |
| decoder outputs unknown after reset | 0 | 0 (RTL) | |
| routed decoder at 200 MHz: setup / hold slack, slow and fast Liberty corners | at least 0 ns | | 0.649 / 0.181 ns |
| routed decoder: detailed-route violations | 0 | | 0 |
| routed netlist against the reference model, every input code (our row) | 0 | | 0 |
| core alone: RMS phase error, 32 full-scale states (core configuration) | at most 4 deg | 0.28 deg | 1.04 deg (slow_hot) |
| RMS phase error, 64 states (stretch) | at most 2 deg | 0.53 deg | 1.16 deg (slow_hot) |
| output 1 dB compression (stretch) | at least +2 dBm | **+1.44 dBm** | **-0.84 dBm (slow_cold)** |
| phase trim reach, code 0 / code 15 (our rows) | -10 / +10 deg | -11.01 / +11.25 deg | -10.60 deg (slow_cold) / +11.03 deg (fast_hot) |
| largest phase trim step (our row) | at most 1.8 deg | 1.60 deg | 1.67 deg (slow_cold) |
| gain trim reach, code 0 / code 7 against code 4 (our rows) | -1.2 / +1.2 dB | -1.53 / +1.31 dB | -1.46 / +1.30 dB (fast_hot) |
| every bias output against its nominal value, 20 samples (our row) | within 10% | | 7.6% |
| settling after a word change (our row) | at most 0.4 ns | **0.54 ns** | **0.96 ns (slow_cold)** |
| transient against AC in the window (our row) | at most 0.5 deg | **0.62 deg** | **57.4 deg (slow_cold)** |
| wiring on a polyphase output / a summing node (our rows) | 42 / 29 fF | **44.2** / 27.9 fF | |

Bold figures miss their limit. The core alone is judged by `signoff run
signoff/core.toml` in the same CI run: DRC, LVS and extraction pass and the
planted layout fault is caught by LVS. The three planted faults of the
macro (the start-up gate, the decoder's Q phase offset and the model's sign
pins) are each caught by the row they target.

The full-scale gain at slow_hot comes from a 1 nH inductor that tunes out
the driver's input capacitance, a driver reference that rises slightly with
temperature, and input-buffer sinks whose copy ratio is set by degeneration.
The phase trim bank was sized on the extracted core for even steps, so trim
leaves at most about 0.8 deg of mean quadrature error. Each gain trim code
also turns Q by a few tenths of a degree, so the production trim picks both
codes together, as the pair that spends the least of the quadrature limit
and of the phase RMS limit. On 300 parts of the model it leaves at most
0.79 deg of quadrature and 1.55 deg of phase RMS at any corner
(`doc/design_notes.rst`, Production trim with the gain trim's turn). At slow_cold and
slow_hot the states are still moving when their measuring window opens,
0.5 ns after a word change, because the pin and the driver stages take 0.29
to 0.42 ns from the word to a switch gate (an 8 ns copy of the function deck
at slow_cold). Every state still lands within half a step. These misses, and
every part not built yet, are listed in `signoff/pending` with their figures
and reasons, and `doc/design_notes.rst` has the attempts so far.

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
| `make typ` | the whole-macro benches at the typical corner, side by side, ending with signoff's table of figures against limits, each miss marked |
| `make corners` | every specification row at every corner |
| `make trim CORNER=ss` | production trim alone at a process corner (tt, ss or ff) or a corner name (slow_hot) |
| `make rom` | the VGA code bench at typical, then the magnitude ROM from its curve |
| `make layout` | the drawn core from `layout/core.py`, its picture, then DRC, LVS and extraction |
| `make extract` | the drawn core and the extracted netlist the benches simulate |
| `make osdi` | the Verilog-A modules of `model/` compiled with OpenVAF into `build/model/` |
| `make model` | the model bench at every corner, then every state, the full-scale AM-AM and AM-PM, and the trim over 300 parts drawn from the mismatch samples of the states bench in `SPREAD_RUN` (default `build/signoff/vilvec`, the last whole `signoff run`), all on the model, into `build/model_records/` |
| `make datasheet` | `doc/datasheet.md` and its plots from the last whole `signoff run` of both configurations |
| `make schematic-runs` | the rows' benches on the schematics (`signoff sim --schematic`), outside CI, for the datasheet's schematic column |


`make typ` fails only when a bench could not run or printed no figure. On
the clean clone of the CI run below, with an empty HOME, it took 15.5
minutes and 46.3 CPU minutes (8 cores, with `make model` running beside
it), and it exited 0 with settle and transient_ac marked as misses.

The datasheet in `doc/` was made from the CI run above (runs A and B), from
`make schematic-runs` at commit "Own row gain_agreement: the model's gains
within 0.2 dB of the transistors' at every corner" (run S), and from the
model's records (run M). Run S predates the trim that picks both codes
together and the function transient's new step, and its states bench at
slow_cold ran past its 60-minute time-out on a loaded machine, so the
schematic column has no states rows. Run M is the records step of `make
model` on model bench runs made by `make model` at commit "Production trim:
the pair of codes that spends least of the quadrature and phase RMS rows",
with its spread from the states samples of a clean-clone run of the same
circuit. The model bench trims at the corner's own conditions, so its
states use other codes than the states bench at slow_cold, slow_hot and
fast_hot.

## Tools

The project needs, on the PATH or in the environment:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 with XSPICE `d_cosim` (ivlng) | every simulation |
| Icarus Verilog 13 | decoder bench and decoder co-simulation |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and standard cells |
| Python 3 with NumPy, pytest and matplotlib (`make deps` installs them) | benches, trim, tests and the datasheet's plots |
| OpenVAF | compiles the Verilog-A model for ngspice (`make osdi`) |
| KLayout's Python module (`$PYTHON_EXE`) | the core's layout script and its picture |
| OpenROAD, Yosys with `read_slang`, and OpenROAD-flow-scripts under `$FLOW_HOME` | the decoder's flow and its sign-off timing |

`.ci/run` checks these and installs the Python packages. On a clean clone
with four corners, alone on the machine, it took 61.5 minutes on 8 cores and
353 CPU minutes (user time, 2026-12-22, the run of the results above),
against the 30 minutes it aims at. The two configurations run side by side.
The macro's rows took 47.9 minutes and its faults phase 13.2 minutes after
them. The table gives the wall minutes of each run, read from its files'
times.

| bench | runs | minutes a run |
|---|---|---|
| states | 4 corners, 5 samples | 15.9 (typ), 30.3 (slow_cold), 28.4 (slow_hot), 23.8 (fast_hot), 8.2 to 10.7 a sample |
| function | 4 corners | 12.3 to 15.4 |
| compression | 4 corners, and 8 at 2.625 V (-40 C and 85 C) | 3.7 to 6.3 |
| model | 4 corners | 3.4 to 7.5 |
| decoder_flow | once | 7.8 |
| core_states (core configuration) | 4 corners | 3.1 to 4.9 |
| startup | 4 corners | 3.2 to 3.6 |
| null | 20 samples | 0.3 to 0.5 |
| bias_loop, decoder, core_load | 4, 1, 1 | up to 1.9 |
| DRC, LVS, extraction (core configuration) | once each | 0.3 to 0.5 |
| faults phase: model fault at 4 corners, start-up fault at 4 corners, decoder fault; layout fault | after every other check | 13.2 (macro), 0.2 (core) |

Each AC point of the states bench finds its operating point from zero
through gmin stepping. On that path at the hot corners the bias mirror gate
falls and every copy turns on, so the steps fail and shrink. The bench now
sets nodesets of the bias nets from one operating point, which halved the
iterations a point at fast_hot with every figure unchanged. The function
bench's transient was held to a small step because ngspice sets trtol to 1
in a deck with XSPICE devices. It now restores it and integrates with the
trapezoidal rule at a 1 ps step, which cut its CPU time by 44% and brought
it closer to a converged run. The design notes have both (Operating points
at the hot corners, and the function transient entries). States at
slow_cold is the longest run and sets the total. No row, corner or state was
dropped.

## Files

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: inbuf, polyphase, vga, core, driver, inductor_q10, bias, vilvec |
| `benches/` | ngspice decks of the block benches, and the decoder testbenches |
| `vilvec/` | command benches (states, null, compression, function, trim, core_states, core_load, model, decoder_flow), production trim, measurement code, the model's fit, records and trim over parts, the finger merge of the extracted core |
| `rtl/` | decoder RTL, its generated magnitude ROM and the VGA curve it was made from |
| `flow/` | the decoder's ORFS flow: `decoder.sh [FOLDER]` with its `config.mk`, SDC, routing tracks and global-routing reserve, run by the `decoder_flow` bench into its own folder (default `build/flow/decoder`) |
| `layout/` | the script that draws the core |
| `model/` | Verilog-A modules of the input buffer, polyphase network, VGA and driver, and the model's top netlist |
| `scripts/` | ROM generator, datasheet generator |
| `signoff/` | the macro's and the core's configurations, locked limits and the pending list |
| `doc/` | design review table, design notes, the drawn core, the generated datasheet and its plots |
| `tests/` | Python tests; `tests/cases/` holds the inputs written for them, `tests/faults/` the planted faults |
