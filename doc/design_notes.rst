Design notes
============

Each entry is a design failure met while building the circuit, with its
cause and the fix. Figures name the bench and corner that showed them, and
all come from schematic simulation unless they say otherwise.

Steering VGA
------------

DAC current 1.6 times the design value
   Wide single-finger LV NMOS carry far more current per micron near
   threshold than narrow ones (2.8 um gave 3.6 uA/um, 179 um gave 8.9 uA/um
   at the same Vgs). Every mirror device is now built from 1.4 um fingers,
   which brings the bit ratios in line.

Gain trim too short
   The VGA gain moves only about 0.55 dB per dB of tail current at full
   scale, so the first gain trim reached +1.21 dB at typ and +1.15 dB at
   slow_cold. The reference diode is now ten fingers with trim fingers of
   2 um length. ``vga_code`` gives -1.71 to +1.49 dB at typ relative to
   code 4.

Sign settling over 1 ns at slow_cold
   The quad bases were fed through 2.5 kohm with 100 fF, from 40 um HV
   steering devices and minimum inverters. The bases now share a 1.25 kohm
   network with no capacitor (they are a differential ground), with 20 um
   HV devices and stronger inverters. A sign step settles in about 0.3 ns
   at typ and 0.45 ns at slow_cold.

Crossed-pair tail at the LV limit
   At fast_hot with a high input common mode the crossed pair's trickle
   source reached 1.31 V. It now has an HV NMOS cascode.

Full-scale gain below budget
   ``vga_code`` gives 8.5 dB at typ against about 11 dB planned. The
   driver's input capacitance on the 90 ohm load costs about 3 dB (11.4 dB
   with 1 fF). A larger signal pair adds more input capacitance than it
   gains, so Nx = 4 was kept. The macro still has large margin on the
   full-scale gain row, so this is open only for compression.

Input buffer and polyphase network
----------------------------------

Loss 2.7 dB over budget
   The inbuf and polyphase together lose 11.7 dB at typ against 9 dB
   planned. The follower's output impedance (17.6 ohm at 24 GHz for Nx = 10
   at 2 mA) works against the network's low input impedance and the VGA
   input capacitance. Changing the network impedance from 40 to 100 ohm did
   not help. Nx = 10 followers replaced Nx = 4 (1.1 dB back).

Lopsided phase trim in one pair
   With the trim in one pair the phase follows the log of the arm
   capacitance, so a binary bank gave about -13 to +7 deg. The trim now
   moves capacitance between the series-C arms of both last-stage pairs: a
   set bit adds to both I arms and removes the same from both Q arms. The
   steps are 1.30 to 1.50 deg at typ and every phase sees the same load.

Uneven trim steps with exact binary capacitors
   Exact binary capacitors gave 1.14 deg steps in the low bits and 1.66 deg
   at the 7-to-8 transition, because of the switch parasitics. The bit
   capacitors are sized from each bit's simulated step (6.1, 11.4, 22.1 and
   43.8 fF effective).

Trim range shrank with the real VGA load
   The real VGA input (about 66 fF a side) cut the trim from +-10 to
   +-7.5 deg compared with the stand-in pair. The trim capacitors were scaled
   by 1.33.

Phase trim reach with the wire loads of the drawn core
   The cap_cmim model has no bottom-plate capacitance, so the schematic
   first carried 12 fF on each polyphase output and 25 fF on each summing
   node. With those loads ``polyphase_trim`` at slow_cold reached only
   -9.13 and +10.02 deg, and a bank 1.22 times larger gave -11.03 deg. The
   first extraction of the drawn core then put 41 to 43 fF on each
   polyphase output (15 fF to vss, 9 fF to the trim nodes of its own arm,
   4 fF to the other side of the pair) and 28 to 29 fF on each summing
   node. With 42 fF the 1.22 bank reached -9.42 deg at slow_cold. Every
   trim capacitor is now 1.52 times its first size, every trim switch
   3.8 um a finger, and the fixed series capacitor of each last-stage arm
   went from 57 to 35 fF so that the middle code keeps its arm
   capacitance. ``polyphase_trim`` with 42 fF and 29 fF now gives -11.21
   and +13.55 deg at slow_cold, -12.23 and +13.01 deg at typ and -13.20 and
   +12.62 deg at fast_hot, with steps of up to 2.27 deg. The gain of a pair
   moves by up to 0.071 dB per degree of trim, against 0.05 dB planned,
   which the trim solver takes from its table.

Driver
------

Gain 10.9 dB on the first try
   A 5 ohm rppd degeneration came on top of the device's own emitter
   resistance, and the L-match ratio costs 1.8 dB. The degeneration is now
   1.9 ohm and the collector load about 80 ohm, for 14.2 dB at typ with Vce
   still within 1.5 V. A 650 pH load gave 16.9 dB but 1.87 V of Vce.

Bias
----

Bias currents that followed the mismatch draw
   Over the 20 null samples at typ the supply current spanned 19.5 to
   35.3 mA against 26.2 mA, and one sample's input-follower sinks ran at
   4.96 mA against 3.18 mA. The PDK draws a 10% area error for every
   npn13G2 whatever its size, so the single Q1, the single 1:8 device and
   the HBT copy of Q1 each erred by several percent of the 54 mV PTAT
   voltage, and the 0.6 V rppd level shifts ahead of the amplifier added a
   few millivolts more. The core is now eight Nx = 1 devices against eight
   Nx = 8 devices, which averages the area error down to 3.5% a side. The
   amplifier senses the core through PMOS followers that carry no core
   current, so no resistor drop sits in its path. The PTAT outputs are PMOS
   copies of the core mirror, and the flat outputs add a Vbe/R current from
   a separate follower loop around one more HBT. ``signoff sim
   signoff/vilvec.toml null --corner typ --samples 20`` gives every bias
   output within 7.6% of its nominal value and a supply current of 25.8 to
   27.8 mA.

Core degeneration that multiplied the mirror error
   A first rework put 0.2 V of emitter degeneration under both halves of
   the core to lift the amplifier inputs and to copy Q1 through a
   degenerated HBT. Its 20-sample run (an ngspice deck outside signoff at
   typ) spread the PTAT output from 54.8 to 122 uA, because a branch
   mismatch of the PMOS mirror now drops across the degeneration as well as
   the PTAT resistor. The degeneration was removed, and the core mirror was
   made large (80/2 um at 25 uA) so that its branch error stays near 0.5%.

Error amplifier latched at full current
   With long PMOS loads the amplifier's tail, which was fed from the core
   mirror gates, outran its loads when the gates fell, and the core settled
   at 1.4 mA a branch. The tail reference is now a rhigh resistor from vcc,
   so it cannot grow with the core.

Dead PTAT core at -40 C
   The bias settled with the PTAT pair off and only the Vbe/R legs running,
   because the start-up sensed a node that is high in that state too. The
   start-up now senses current in a copy of the PTAT device.

No operating point for two mismatch samples at slow_cold
   The null bench with 20 mismatch samples at slow_cold, outside CI
   (``signoff sim signoff/vilvec.toml null --corner slow_cold``), gave no
   value for samples 1 and 7 with the simulator options before and after
   the gmin factor went to 3. Gmin stepping, true gmin stepping and source
   stepping each failed, and ngspice named the bias core's Q1a. The same
   sample 7 deck with its supplies ramped from zero in 1 us (a transient
   outside the project) settles at 29.48 mA at 2, 4 and 6 us, against
   30.50 mA in the nominal circuit, so the bias starts and holds there.
   The failure is the operating point search, not the circuit. CI draws
   its samples at typ, where all 20 converge.

Compression, Vce and supply current on the mismatch samples
   The output P1dB, the largest Vce and the supply power all follow the bias
   currents, so the compression bench was run once on the same 20 samples
   as the null bench, outside CI (``signoff sim signoff/vilvec.toml
   compression --corner typ --samples 20``, and again with ``--at
   vdd=2.625``). The supply currents equal the null bench's to 0.01 mA, so
   both draw the same devices.

   ===============================  ==============  =====================
   figure                           nominal         20 samples
   ===============================  ==============  =====================
   output P1dB at 2.5 V (dBm)       -0.22           -0.97 (sample 10) to
                                                    +0.18
   largest Vce at 2.625 V (V)       1.367           1.300 to 1.464
                                                    (sample 18)
   vcc current at 2.5 V (mA)        35.79           33.82 to 37.75
                                                    (sample 14)
   ===============================  ==============  =====================

   Sample 10, whose VGA references sit 7.6% low, compresses first. The
   largest Vce on every sample is on an input-buffer sink HBT and is mostly
   DC, so it moves with the follower's Vbe rather than with the swing. At
   37.75 mA the vcc supply draws 94.4 mW against the 100 mW limit.

PTAT outputs spread more than the flat ones
   Over 100 mismatch samples at typ (``signoff sim signoff/vilvec.toml
   null --corner typ --samples 100``, outside CI, at the commit that made
   ``make typ`` run side by side) the supply current spans 33.2 to 37.8 mA
   (sigma 2.3%). The two PTAT VGA references spread 3.3% (sigma) against
   1.3% for the flat inbuf and driver outputs, and the furthest sample
   (94) puts ib_vga_q 8.25% low. The design review reports one sample with
   a VGA reference 11.3% off. Our 100 samples hold none past 8.3%, so that
   sample came from another draw, which we have not repeated. The cause is
   the PTAT voltage itself. Each side of the 1:8 core averages eight 10%
   area draws, which leaves about 5% of area ratio error, or 1.3 mV of the
   54 mV. By our estimate the amplifier's offset adds about as much. The
   flat outputs take about half their current from the Vbe/R loop, which
   does not see that error. This is not fixed yet. A larger core ratio or
   larger amplifier input devices would be the next step, and both move
   the start-up and loop stability benches.

Start-up half on at -40 C
   The detector pull-down drew more than the detector current, so the
   start-up device stayed partly on and the PTAT output read 93.5 uA against
   77.7 uA. The pull-down is now 0.5/80 um against a 10 uA detector.

Flat output drifting
   ib_driver rose 4% from -40 to 85 C because the Vbe/R legs were too
   large. They are now about 15 kohm, which holds it within 0.6%.

Start-up bench reported a pass on a failed transient
   A failed transient left the comparisons at their old values, so the bench
   printed a pass. Each comparison is now reset before it is evaluated and
   all must pass.

Whole macro
-----------

Input followers compressed first
   The first whole-macro compression run gave -3.9 dBm of output P1dB at
   typ, against -3 dBm. The driver alone compresses near +2.7 dBm, so the
   limit came earlier in the chain: the inbuf followers at 2 mA ran out of
   pull-down current into the polyphase network. At 3.2 mA a side the
   ``compression`` bench gives -1.06 dBm at typ, and the full-scale gain rose
   by 1.3 dB. The supply power rises to about 68 mW.

Operating point failed at one trim state
   The whole macro needed dynamic gmin stepping at every operating point, and
   at the Q full-scale state with gain trim code 7 both gmin and source
   stepping failed at typ, which aborted the trim. The HV NMOS noise nodes
   and the HBT self-heating nodes are singular at the zero starting point.
   With ``gmin=1e-14`` in the simulator options every point converges.

Operating points that depend on the sweep's history
   In one ngspice process each AC point's operating point starts from the
   one before. At a few points out of several hundred that start led gmin
   and source stepping astray, ngspice fell back to its transient operating
   point and the run timed out. Each of those points alone converges. The AC
   sweep now runs in one process with a short transient fallback, and any
   point whose operating point failed or came from the fallback is run again
   after a ``reset``, which starts it from zero. A point that fails both ways
   fails the bench.

Operating points that fail from a fresh start at slow_cold
   At slow_cold three states still failed after a ``reset``. Source stepping
   starts the HBT self-heating model at zero current, where it returns NaN,
   and the bias core never recovered. A 1 Tohm shunt from every node to
   ground (``rshunt=1e12`` in the simulator options) removes the singular
   nodes (the HV NMOS noise nodes and the rppd internal nodes). The supply
   current moved by less than 0.01% with the shunt. A few states at typ still
   failed from zero, with NaN in the self-heating nodes of the bias core's
   HBTs during gmin stepping. Those states converge with ngspice's default
   sparse solver, and fail with KLU, which the AC sweeps had used for speed.
   The benches now use the default solver, at about 30% more run time.

Operating points that each start from zero
   Every AC point of the states bench computes its operating point from
   scratch, because ngspice resets every junction before an operating
   point. The plain Newton attempt never converged on the macro, so each
   point spent 100 iterations there and about 400 more in dynamic gmin
   stepping, 1.8 s a point at typ. The attempt fails for the VGA alone
   (500 iterations) although its HBT half and its MOS half each converge in
   20 and 54. ``noopiter gminfactor=2`` in the simulator options skips the
   attempt and steps gmin in smaller factors: the null deck at typ went from
   15.2 to 9.1 s with results equal to 1e-10. Nodesets were tried too. On
   the VGA alone, nodesets from a neighbouring word converged in 15
   iterations, but the same nodesets failed after a sign change or a large
   magnitude change. Nodesets a sign group, taken from two probe operating
   points, made the trim sweep of ``core_states`` 5 times slower, because
   the points still fell back to gmin stepping with every node held. They
   were dropped.

The plain Newton attempt still ran in the states bench
   On the extracted core the states bench took 18.5, 39.8 and 27.1 minutes
   at typ, slow_cold and fast_hot in the clean-clone CI run, about 1,380
   iterations a point at slow_cold. Its decks set the transient fallback
   with ``optran 1 1 1 1n 10n 0``, and the first entry of that command
   overrides ``noopiter``, so every point still spent its 100 iterations on
   the plain attempt. With ``optran 0 1 1 1n 10n 0`` and a gmin factor of 3
   (factors 2, 3, 4 and 10 were run on five states at each corner, and 5
   and 8 at slow_cold only, in decks outside the project) a point takes
   about 600 iterations. Factor 3 was quickest at typ and fast_hot, and
   at slow_cold it came within 10% of the best (factor 8).
   ``signoff sim signoff/vilvec.toml states --corner C --samples 0`` then
   took 9.2, 15.4 and 12.3 CPU minutes at typ, slow_cold and fast_hot,
   with every printed figure equal to the CI run's. Nodesets of every node
   from the null state cut the null point itself to 12 iterations but left
   the others at about 700, and nodesets of the bias, input buffer and
   driver nodes alone changed nothing, so they were not kept.

Drawn core in the macro
-----------------------

Extracted core six times slower to simulate
   Magic writes every 1.4 um DAC finger as a device of its own, 1,484 MOS
   instances against 234 in the schematic. ``core_states`` at typ took
   10.2 minutes on that netlist against 2.0 on the schematic. The benches
   now simulate the same extraction with the parallel fingers of each
   transistor merged into one instance of summed width and junctions and
   ``ng`` equal to the finger count (``vilvec/fingers.py``, ``make
   extract``), which keeps the finger width that the model's narrow-width
   terms see. signoff takes it as the project's extraction after matching
   it against the schematic. ``core_states`` at typ took 2.5 minutes and
   gave 0.370 deg against 0.364 deg on Magic's own netlist.

Gain lost to the core's wiring
   On the extracted core the compression bench at slow_cold gave 4.2 dB of
   small-signal gain and -3.86 dBm of output P1dB, with the core taking
   0.75 of the 1 dB, against 7.9 dB and -2.57 dBm on the schematic. The
   polyphase outputs carry 42 to 44 fF and each quad emitter line about
   25 fF, so less of the gm pair's current reaches the summing load, and
   the pair compresses at a lower output level. The VGA reference went from
   100 to 120 uA (1.6 dB more gm), and the ROM was made again from the VGA
   curve at that current. Slow_cold now gives 5.2 dB and -2.50 dBm, and the
   supply power at typ rises by about 4 mW.

Weak drivers on the low DAC bits
   The drivers of bits 0 to 3 had 0.17 um pull-downs, sized against the
   switch gates alone, while each gate line carries 25 to 30 fF of wiring in
   the drawn core. Those drivers are now 1/2 um and 1.3/4 um, like the last
   stages of bit 4, with the same ratio of pull-up to pull-down.

Phase trim reach halved on the drawn core
   The states bench at slow_cold on the extracted core gave -5.95 and
   +6.27 deg of phase trim reach, against -11.21 and +13.55 deg from
   ``polyphase_trim`` with the schematic network and 42 fF on each output.
   The block bench loads only the outputs. In the drawn core each trim bit's
   inner nodes (the switch's source and drain between its two MIMs) carry
   wiring and the bottom plate of one MIM to ground, which divides the bit's
   capacitance, and each output couples about 10 fF to the inner nodes of
   its own arm. This is the third sizing of the bank (1.0, 1.22 and 1.52
   times its first capacitors) and the rows stay in ``signoff/pending``.
   The next step is to put the bottom plates on the switch side's far end
   or to model the inner nodes in the block bench before sizing again.

Phase trim switch wiring across the open switch
   Reading the extracted capacitors of each trim bit showed the cause of the
   halved reach above: 55 fF between the source and the drain of the bit 3
   switch (27.6, 14.8 and 7.5 fF on bits 2, 1 and 0). Every source and
   drain column of a switch had its own Metal2 line down to the channel,
   32 um long and 0.25 um from its neighbour of the other net. An open
   bit 3 then still coupled about 30 fF of its 66 fF, so each bit's step
   was about half its design. Each side's columns now join on a short
   Metal3 bar under the switch, and one line a side runs to the channel,
   the source's from the first column and the drain's from past the gate
   pad (``trim_switch`` in ``layout/core.py``). Source to drain is now
   9.2 fF on bit 3 and 2.5 fF on bit 0, which includes the finger wiring.

   The reach was then taken on the extracted core itself: a scratch copy of
   ``polyphase_trim`` with the core's extracted netlist in place of the
   network, the VGAs and the wire estimates (outside the project, not
   kept), at 27 C and 2.5 V as the trim rows are. Its first run on the
   previous layout gave -5.93/+6.25 deg at ss, the same as the states bench
   (-5.95/+6.27), so it stands in for the rows while sizing.

   =====================================  =====================  =====================  =====================
   layout, bank                           ss low / high (deg)    tt low / high (deg)    ff low / high (deg)
   =====================================  =====================  =====================  =====================
   before, 1.52 times the first sizing    -5.93 / +6.25
   one line a side, same bank             -8.73 / +9.77          -9.18 / +9.49          -9.63 / +9.32
   one line a side, bank 1.45 times       -11.04 / +12.83        -11.85 / +12.40        -12.71 / +12.14
   (drawn and extracted)
   =====================================  =====================  =====================  =====================

   This is the fourth sizing of the bank, 1.45 times the third in
   capacitance. The larger MIMs raise the total capacitance on each output
   from 41.9 to 43.7 fF to 49.1 to 51.6 fF, of which the couplings to the
   bank's own drain nodes are part of the bank's step. A trim step is now
   about 1.5 deg instead of 0.8 deg, and in the clean-clone CI run the
   quadrature error left after trim rose from 0.64 deg to 1.53 deg at worst,
   against the 2 deg limit. Half a step is 0.75 deg of that; the spread over
   the three frequencies and the other layout changes of this session were
   not separated from it.

Function on the extracted core
   On the extracted core the function bench at slow_cold found 21 of 32
   states, with a transient phase RMS of 5.9 deg against 0.98 deg in AC of
   the same states, and every state still moving at the end of its slot.
   The schematic core with the same circuit (``signoff sim
   signoff/vilvec.toml function --corner slow_cold --schematic``) gives 32
   of 32 states, 0.667 deg RMS, 0.654 ns of settling and 1.78 deg from AC.
   Sizing the drivers of bits 0 to 3 for their wiring (above) did not change
   the extracted result (24 states before, 21 after). The next entry finds
   the causes with the inner nodes of the extracted core saved.

Word changes on the drawn core
   The function bench at typ on the extracted core (``signoff sim
   signoff/vilvec.toml function --corner typ --samples 0``) gave 32 states
   but 0.959 ns of settling and 19.2 deg from AC in the measuring windows.
   A copy of its deck, cut to 8 ns with the inner nodes of the core saved
   (outside the project, not kept), showed what the wiring does that the
   schematic core does not, and what was done about it:

   * Crosstalk between control lines. The sign and magnitude pins ran down
     the VGA's outer edge on Metal4 at 1 um pitch, 95 um long, and each pin
     coupled 16 fF to each neighbour; the switch gate lines in channel C
     sat at 0.6 um pitch and coupled 8 to 10 fF. A pin that switched
     slowed its neighbours that switched the other way and kicked the quiet
     ones, so the gate of a switch crossed half supply 0.21 to 0.46 ns
     after its pin, against 0.11 to 0.18 ns on the schematic. The pins now
     run 2 um apart and the gate and pin lines of channel C keep an empty
     track between them: a pin carries 18 fF instead of 37 fF and a gate
     line 20 fF instead of 30 fF, and the delay is 0.20 to 0.32 ns. The core
     grew from 82,213 to 91,145 um2 (92,193 um2 with the wider drivers below).
   * Coupled DAC sources. Every bit's source track ran the whole width of
     each array row beside the next bit's, so neighbouring bits' sources
     coupled 20 to 70 fF. Each track now spans only its own units and its
     riser; bits 0 to 2 carry 10 to 57 fF in all instead of 33 to 196 fF.
   * Two dummy tails. A clear bit sends its a-half to one dummy tail (into
     ca) and its b-half to another (into cb). The two halves' sources sit
     in mirrored places of the array with different wiring, so after a word
     change they settled apart, and the difference of the two dump currents
     reached the output as a slow differential step of about half the
     signal's amplitude (4 mV on the summing nodes' low-pass difference
     against under 0.5 mV on the schematic). Joining the two tails removed
     the step in the 8 ns copy, but it brings back the fault of the first
     review (a tied dummy pair sharing its tail with the other pair leaks
     the RF input under HBT mismatch, about -26 dB of full scale), so the
     join was taken out again and the tails stay apart.
   * Switch drivers for their wiring. Every stage output of the switch
     drivers carries 10 to 20 fF of wiring, so each stage was about 0.05 ns
     slower than on the schematic at typ and 0.15 ns at slow_cold. The
     first stages are now twice as wide and the later stages 1.5 times
     (``spice/vga.sp``). In the 8 ns copy at slow_cold, the largest phase
     step left in a measuring window fell from 23.4 to 9.0 deg with the
     joined tails, and with the tails apart and the drawn drivers it is
     17.0 deg. At typ, with the tails apart, the states settle within
     0.03 ns of the schematic in that copy (0.47 and 0.60 ns against 0.45
     and 0.60 ns, each to within 0.5 deg of the value at the end of its
     window).
   * Sign drivers. The full function bench at slow_cold with the tails
     apart and the drivers above gave 31 of 32 states: p = 34 landed
     -6.06 deg off, one of the states where a sign changes. A longer copy
     at slow_cold showed sgb starting to fall 0.28 ns after its pin and
     sgt crossing half supply 0.52 ns after it, with both quad base
     switches off for about 0.25 ns in between. Each sign stage drives a
     40 um HV base switch (70 fF of gate when on, from an AC run of the
     device alone), and the sign pin ran 1 um
     from the vdd_dig line (18.6 fF of its 30 fF). Both sign stages are now
     twice as wide and the pin is 2 um from vdd_dig (22 fF in all). In the
     copy this brought the output to its new phase about 0.08 ns earlier.
     On the final drawn core the 8 ns copy at slow_cold gives 0.29 to
     0.42 ns from a word on the pins to a switch gate crossing half supply
     (0.41 to 0.46 ns for bit 4 before the drivers were resized), and the
     full function bench gives 32 of 32 states at every corner in the
     clean-clone CI run, 3.09 deg off at worst.

Vce of the Vbe/R device
   The first Vbe/R loop of the new bias held xq3's collector at Vbe plus the
   Vgs of an HV NMOS follower, 1.95 V at slow_cold and 1.62 V at fast_hot,
   which the compression bench reported as the largest Vce of the macro.
   The follower is now an LV NMOS, and 30 kohm above xq3 leaves it 0.57 to
   1.02 V over the corners (an ngspice deck of the bias alone).

Driver, input buffer and compression
------------------------------------

Each entry is a design failure or attempt met while closing output
compression and the Vce bound. Every figure is from a schematic transient of
the ``compression`` bench, run as
``signoff sim signoff/vilvec.toml compression --corner CORNER [--at ...]``,
with the supply and temperature named beside it. The bench takes the worst
of 24.00, 24.125 and 24.25 GHz. Figures before the entry "Bias with a flat
input-buffer current" come from the earlier PTAT bias.

Compression bench
~~~~~~~~~~~~~~~~~

Bench could not say which stage compressed
   The bench printed only the output P1dB, so a fix for slow_cold could go
   to the wrong stage. It now also takes the fundamental at the input-buffer
   output (``buf``), at the summing node (``sum``) and at the output, and
   prints the compression of each stage alone at the 1 dB point (the three
   add up to 1 dB). It names the stage with the most, and prints the least
   collector current of each input follower and its sink over the measured
   periods, interpolated to the 1 dB point. For the npn13G2 with the largest
   Vce at the top level it splits Vce into DC, fundamental and second
   harmonic (a one-bin DFT over whole periods), prints the margin to 1.5 V,
   and prints the largest Vce in each block.

Nine CPU minutes a run
   Ten levels of 24 periods at each frequency, each a transient that started
   from its own operating point, took 6.9 CPU minutes a run at slow_cold
   (13.7 CPU minutes for the pair of runs at 2.375 and 2.625 V). The bench
   now runs one transient a frequency whose source steps through seven
   levels (-30 dBm, then -15 to -5 dBm in 2 dB steps) at whole periods,
   where the carrier crosses zero. Each level has 3 periods to settle and 4
   measured. In runs with 12 periods a level the output amplitude over
   periods 3 to 8 of a level agreed with that over periods 4 to 12 within
   0.003 dB, and over periods 4 to 8 within 0.002 dB. The 2 dB steps read
   P1dB within 0.2 dB on limiters of known P1dB (the tests),
   where 3 dB steps erred by up to 0.4 dB. The top level stays at -5 dBm,
   and the Vce row takes its maximum over the whole top level, including the
   step from -7 dBm. The old bench started every level from the operating
   point, so its Vce also held the turn-on of the full signal. Run on the
   final circuit it gave 1.261 V on the driver at fast_hot and 1.471 V at ff
   and -40 C (2.625 V), against 1.253 and 1.447 V from the new bench, and
   P1dB 1.00 and 1.22 dBm against 1.25 and 1.49 dBm, the 3 dB steps reading
   low.

   The common-mode trap of the driver added about 40% more time steps. Times
   of the final circuit, each the user time of ``signoff sim`` over its runs:

   ==============================  =================
   run                             CPU minutes a run
   ==============================  =================
   slow_cold, 2.375 and 2.625 V    2.4
   fast_hot (2.625 V), twice       2.5
   typ, 2.5 and 2.625 V            2.3
   ff, -40 C, 2.625 V              2.5
   ==============================  =================

Input buffer
~~~~~~~~~~~~

Input followers compressed first at slow_cold
   With the first circuit, slow_cold gave -6.43 dBm. At the 1 dB point the
   input buffer held 0.67 dB of the compression, the core 0.25 dB and the
   driver 0.08 dB. The PTAT sinks carried 2.25 mA at -40 C and the
   followers' least current fell to 0.42 mA, since the polyphase network
   took about 1.6 mA peak.

   Attempt 1 doubled the sink ratio (11 ohm degeneration). The sinks rose
   only to 3.19 mA at -40 C and slow_cold gave -4.61 dBm (inbuf 0.43 dB,
   core 0.45 dB, driver 0.13 dB).

   Attempt 2 added a base-current helper to the reference. The sinks reached
   4.48 mA at -40 C and slow_cold gave -3.55 dBm, with the core now first
   (inbuf 0.21 dB, core 0.62 dB, driver 0.17 dB). The helper put two Vbe on
   the reference collector, 1.70 V of Vce at slow_cold and 2.625 V, and an
   HV NMOS helper needed about 1 V of Vgs at -40 C, so the helper went.

   The sinks now have 4.5 ohm of degeneration with the plain reference diode
   and a 75 ohm collector resistor. With the PTAT bias they carried 4.37 mA
   at -40 C and 9.3 mA at fast_hot, since the copy also follows beta. The
   doubled follower current lowered the VGA input level by 28 mV at
   slow_cold, so the tap resistor went from 740 to 480 ohm.

Bias with a flat input-buffer current
   With the bias that holds ``ib_inbuf`` at 100 uA over temperature, the
   sinks carry 6.26 mA at slow_cold and 7.07 mA at fast_hot, and the input
   buffer's share of the compression at slow_cold fell from 0.21 to
   0.08 dB.

Driver
~~~~~~

Vce over 1.5 V at fast_hot, and more at ff and -40 C
   The first circuit at fast_hot gave 1.517 V on the cascode (xq4): 0.891 V
   DC, 0.590 V fundamental and 0.039 V second harmonic. At ff and -40 C
   (2.625 V) it gave 1.740 V: 0.980 V DC, 0.713 V fundamental and 0.052 V
   second harmonic. There the tail carried 12.1 mA (6.0 mA a side at the
   operating point, against 10 mA), and the collector saw 123 ohm at
   24 GHz against 104 ohm at slow_cold (an AC run of the driver alone at
   those corners), since the series capacitor of the match sets its
   transformation and is at its low corner. At the top level the cascode's
   Vce already swung down to 0.35 V, so its base-collector junction clamps
   the negative half, and the peak Vce is about that floor plus the
   peak-to-peak swing, whatever the cascode base level.

   Attempt 1 put the cascode base on vcc (0.1 V higher). At fast_hot the DC
   fell to 0.785 V, but the second harmonic rose to 0.118 V and the
   fundamental to 0.633 V, so Vce stayed at 1.527 V.

   Attempt 2 put 20 fF from each collector to ground and cut the feeds to
   440 pH, which lowered the common-mode impedance at 48 GHz from about 140
   to 85 ohm. The second harmonic fell from 0.133 to 0.083 V and fast_hot
   gave 1.494 V.

   Attempt 3 made the two 20 fF capacitors a series trap with 270 pH to
   ground, resonant at 48 GHz for the common mode only. The second harmonic
   fell to 0.028 V: fast_hot gave 1.418 V, and ff at -40 C 1.587 V (0.885 V
   DC, 0.683 V fundamental).

   Attempt 4 replaced the series-C match by a low-pass match: 1 nH feed,
   61 fF shunt, 520 pH series inductor and a 0.94 pF DC block. The series
   inductor sets the transformation, so the MIM corner only detunes the
   tank. In an AC run of the driver alone the collectors saw 229 ohm
   differential at slow_cold and 212 ohm at ff and -40 C, where the old
   match gave 207 and 247 ohm. Fast_hot gave 1.321 V (0.743 V DC, 0.547 V
   fundamental), ff at -40 C 1.498 V, and slow_cold gained 0.3 dB of P1dB.

   With the bias that has a flat input-buffer current the followers drive
   the core harder at ff and -40 C, and the driver reached 1.500 V there.
   The shunt is now 51 fF and the series inductors 490 pH, which give 208
   and 189 ohm (slow_cold, ff at -40 C) for 0.26 dB of gain at slow_cold.

Operating point lost at fast_hot with the cascode base on vcc
   After the merge of the new bias and the simulator options with
   ``noopiter gminfactor=2``, the operating point at fast_hot failed (NaN in
   the bias core's self-heating nodes during gmin stepping). The same deck
   converged with the old match, or with the cascode base fed through a
   resistor. The cascode base is now fed from vcc through a 20 ohm stopper
   with its 2.4 pF decoupling, which drops under 1 mV.

Output P1dB at slow_cold after the input buffer fix
   With the followers fixed the core (polyphase network and VGAs) compresses
   first at slow_cold. Its own gain is -4.6 dB from the buffer output to the
   summing node, so it sees a large input. Moving gain into the driver
   helps: with the cascode base on vcc and 6 ohm sinks slow_cold gave
   -3.75 dBm (inbuf 0.27 dB, core 0.57 dB, driver 0.15 dB). With 0.9 ohm of
   degeneration in place of 1.9 ohm and 4.5 ohm sinks it gave -3.17 dBm,
   with the 440 pH feeds -3.46 dBm, with the trap -3.22 dBm, and with no
   added degeneration -2.91 dBm (inbuf 0.21 dB, core 0.56 dB, driver
   0.23 dB). The same gain raises the drive at the top level and with it
   Vce (1.527 to 1.562 V at fast_hot for 1 ohm less degeneration), which the
   trap and the new match then took back.

Results
~~~~~~~

Figures of the final circuit, from the runs named in the first paragraph
(``--corner typ``, ``--corner slow_cold``, ``--corner fast_hot`` and
``--corner fast_hot --at temp=-40 --at vdd=2.625``), with the merged bias.
The largest Vce of every npn13G2 is in the bias block (``xbias.xcore.xq3``,
a DC Vce), so the Vce row is judged on that device; the driver and input
buffer columns give the largest Vce in those blocks.

=====================  ==========  =========  ============  ============  ================
corner                 P1dB (dBm)  gain (dB)  driver Vce    inbuf Vce     largest Vce
=====================  ==========  =========  ============  ============  ================
typ, 2.5 V             +0.02       9.95       1.227 V       1.199 V       1.777 V (bias)
typ, 2.625 V           +0.14       10.04      1.232 V       1.317 V       1.776 V (bias)
slow_cold, 2.375 V     -2.57       7.89       1.195 V       1.070 V       1.948 V (bias)
slow_cold, 2.625 V     -2.32       8.10       1.204 V       1.214 V       1.945 V (bias)
fast_hot, 2.625 V      +1.25       11.79      1.253 V       1.367 V       1.615 V (bias)
ff, -40 C, 2.625 V     +1.49       15.40      1.447 V       1.077 V       1.843 V (bias)
=====================  ==========  =========  ============  ============  ================

The driver's largest Vce splits into 0.742 V DC, 0.485 V fundamental and
0.034 V second harmonic at fast_hot, and 0.830 V, 0.571 V and 0.040 V at ff
and -40 C. At the 1 dB point of slow_cold the core holds 0.67 dB, the
driver 0.25 dB and the input buffer 0.08 dB, and the followers' least
current is 3.09 mA against 6.26 mA in the sinks. The ``function`` bench at
typ (``signoff sim signoff/vilvec.toml function --corner typ --samples 0``)
gave 82.7 mW of supply power and 32 of 32 states. The ``states`` bench,
which holds the full-scale gain row, was not run; the gains above are the
compression bench's small-signal gain at -30 dBm in the same full-scale
state.

DAC settling
--------------

A new state must settle within 0.4 ns of its word change, because the
function bench measures each state from 0.48 ns after the change. These
entries follow the settling work on the steering VGA, in the order the
failures were met. Every figure is from the schematic.

Most figures come from a shortened run of the function bench: its own
transient deck cut to 14 slots (15 ns), with the trim codes held at 8 and
4 and the VGA's inner nodes saved, followed by AC of the same states. It is
called the short run below. The bench itself is run as
``signoff sim signoff/vilvec.toml function --corner CORNER``.

How settling is measured
~~~~~~~~~~~~~~~~~~~~~~~~

The function bench now also runs AC at the 32 states on the same circuit
text, corner and trim codes. For each state a one-period DFT of output over
input slides from the word change on the pins to the end of the state's
measuring window. ``settle_ns`` is the time from the change until every
later window stays within 0.5 deg and 0.1 dB of the state's AC value.
``transient_ac_deg`` is the largest phase difference of any window that
lies inside the measuring window. A window is dated by its end, so both
figures are pessimistic by up to half a period (21 ps).

The transient and the AC differ by about -3.8 deg and -0.25 dB at typ, the
same for every state to within 0.1 deg. This is the integration method
(gear, 1.5 ps largest step) at 24 GHz, and it is removed as the mean
ratio over the 32 states before either figure is taken. The phase rows are
taken about the mean as well, so nothing that matters is lost.

Design failures and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~

Gate line ramping from the bench's start
   The decoder model only drives its trim outputs at its first load, 2.5
   ns into the run, while the operating point saw all trim pins low. The
   gain trim step moved the Q gate line by 24 mV over the next 12 ns, and
   the quad bases followed it by 50 mV through the shift mirror (short
   run, typ, before any circuit change). The transient then drifted 0.4 dB
   against AC over the first states. The trim pins are now held by DC
   sources at the solved codes from the operating point on, as in the trim
   and AC runs. The decoder's own trim outputs end on spare nodes, and the
   bench fails if they differ from the held codes. With the trims held the
   transient offset against AC was flat at -3.8 deg and -0.21 dB.

Switch pairs turning off together
   The second inverter of each bit drove the signal switch from the dummy
   switch's gate, so on a rising bit the dummy switch turned off one gate
   delay before the signal switch turned on. The bit source's drain fell
   from 0.5 V to 0.05 V and kicked the gate line through Cgd. At the 45
   deg state (bit 6 of Q rising) the gate line fell 29 mV and the state
   still moved 3.2 deg inside its measuring window (short run, typ, trims
   held, old VGA). The drivers of bits 0 to 3 now pull up about three times
   harder than they pull down. Bits 4 to 6 have a three-stage driver, in
   which the dummy gate follows the signal gate, so a rising bit turns on
   before its partner turns off. A 5 pF cap_cmim holds the gate line. The
   same transition now moves the gate line by 0.25 mV, and the largest
   excursion over the 11 transitions of the short run is 4.8 mV at typ and
   4.6 mV at slow_cold (a falling bit, where the signal gate still goes
   first), against 29 mV before.

Cross-coupled drivers too slow
   A cross-coupled NAND pair on bits 4 to 6 made every transition make
   before break, and the gate line moved by 0.9 mV at most. The NAND waits
   for the other gate, though, and bit 6 switched 0.3 ns after its pin, so
   the 45 deg state settled in 0.58 ns against 0.45 ns with sized
   inverters (short run, typ). It was dropped for the three-stage driver.

Drivers that loaded their pins
   The first sized drivers had a 16 um input inverter on bit 6. The pin is
   driven by a kit buffer, as from the decoder, and at slow_cold it took
   0.5 ns to rise, so the 45 deg states settled only after 0.64 ns and sat
   17.5 deg from AC at the start of their window
   (``signoff sim signoff/vilvec.toml function --corner slow_cold``, first
   VGA change). Bits 4 to 6 now have an input stage of 1 to 4 um, so each
   pin sees at most 6 um of gate.

Capacitors on the quad bases
   A 100 fF cap_cmim on each quad base stiffened it against DAC steps but
   slowed the sign change, so the state after the I sign flip (p = 18)
   settled in 0.53 ns instead of 0.34 ns and moved 1.1 deg in its window
   (short run, typ). The caps were removed. The base network is now 625
   ohm with a 400 uA shift current, which keeps the base levels and halves
   the base's resistance, with 40 um HV shift devices.

Phase bump at the clock's falling edge
   With the circuit settled, each state still showed a 0.5 deg bump at the
   falling edge of the decoder clock, in the middle of its measuring
   window. The simulator shortens its step at every source corner, and the
   24 GHz phase error of the integration shrinks with the step, so the
   phase jumps there. No node of the circuit moves. The clock is now high
   for 0.1 ns, so both its edges fall in the first 0.12 ns after a change.
   At typ the largest transient-to-AC difference went from 0.53 deg to
   0.14 deg and the worst settling from 0.53 ns to 0.38 ns (short run).

Slow settling at slow_cold
   At slow_cold every state takes 0.43 to 0.52 ns, because the switch
   drivers run from 1.08 V with slow cold NMOS and PMOS. For bit 6 of the
   second state (short run) the pin crosses half supply 0.10 ns after the
   word change, the signal gate 0.28 ns after it, the dummy gate 0.34 ns
   after it, and the output is within tolerance at 0.47 ns. Three driver
   sizings were tried at slow_cold (short run, worst state):

   ========================================================  ===========
   driver of bits 4 to 6                                     settle
   ========================================================  ===========
   pull-downs one eighth, 2 um input stage on bit 6          0.75 ns
   final stages twice as wide, 6 um input stage on bit 6     0.63 ns
   2 um input stage on bit 6                                 0.56 ns
   kept: 4 um input stage, pull-downs one third              0.52 ns
   ========================================================  ===========

   A weaker pull-down delays the falling gate, which is what ends the
   steering. A larger input stage slows the pin, which is driven by a kit
   buffer as the decoder's output would be, and a smaller one slows the
   next stage. The settle and transient_ac rows stay missed at slow_cold.
   Reaching 0.4 ns there needs about 0.12 ns less delay from the word to
   the switch gates. Note that at slow_cold the bit sources' drains sit at
   0.35 V, so a switch only conducts over the top fifth of its 1.08 V gate
   swing. Two ways remain: a stronger decoder output on the DAC pins, which
   the bench would then model, or a driver whose low level sits just below
   conduction instead of at ground.

Results
~~~~~~~

Function bench, schematic, after the changes above and the merge of the
bias and polyphase updates
(``signoff sim signoff/vilvec.toml function --corner CORNER``):

============  ======  ==========  ==========  ==========  ==============  ========
corner        states  phase RMS   AC phase    settle_ns   transient_ac    supply
                      (deg)       RMS (deg)               (deg)           (mW)
============  ======  ==========  ==========  ==========  ==============  ========
typ           32      0.253       0.202       0.380       0.191           68.3
slow_cold     32      0.514       0.488       0.523       0.905           53.3
fast_hot      32      0.461       0.380       0.350       0.205           86.7
============  ======  ==========  ==========  ==========  ==============  ========

Before this work the same bench gave a transient phase RMS of 1.07 deg
against 0.57 deg in AC at typ, and 31 of 32 states at slow_cold. At
slow_cold seven states are still more than 0.5 deg from AC at the start of
their window, the 45 deg states worst (0.91 deg at p = 56). A run took
5.7 minutes at typ, 6.2 at slow_cold and 7.9 at fast_hot, of which
the added AC of the 32 states is 25 to 70 s.

The VGA's gain against code at typ moved by at most 0.0004 dB relative to
full scale (``signoff sim signoff/vilvec.toml vga_code --corner typ``), so
the ROM words are unchanged and ``make rom`` was not rerun. The decoder
bench passes (``signoff sim signoff/vilvec.toml decoder``: 2048 vectors,
no failure, no unknown output).

Crossed corners
~~~~~~~~~~~~~~~

Each block's shortest bench was run once at four crossed corners, outside
CI, on the circuit with the 120 uA VGA reference and the extracted core,
from a scratch configuration ``build/crossed.toml`` that includes
``signoff/vilvec.toml`` and adds the corners below:
``signoff sim build/crossed.toml BENCH --corner ss_hot,ff_cold,ss_bcs,ff_wcs
--samples 0``. HBTs count as transistors here, so the slow corners take the
slow HBT and the fast corners the fast one.

==========  =======  =====  ======  ========  ========  ========  ========
corner      MOS      T (C)  vdd     vdd_dig   rppd      cmim      HBT
==========  =======  =====  ======  ========  ========  ========  ========
ss_hot      ss       85     2.375   1.08      wcs       wcs       wcs
ff_cold     ff       -40    2.625   1.32      bcs       bcs       bcs
ss_bcs      ss       -40    2.375   1.08      bcs       bcs       wcs
ff_wcs      ff       85     2.625   1.32      wcs       wcs       bcs
==========  =======  =====  ======  ========  ========  ========  ========

======================================  ========  ========  ========  ========
figure                                  ss_hot    ff_cold   ss_bcs    ff_wcs
======================================  ========  ========  ========  ========
bias_loop phase margin (deg)            88.6      87.8      88.4      88.2
bias_loop VGA reference (uA)            130.1     103.5     103.6     130.2
startup settling (us)                   1.80      0.70 *    0.64      1.27
startup reached (flag)                  1         1 *       1         1
polyphase trim low / high (deg)         -11.16    -13.30    -12.49    -11.46
                                        / 13.23   / 12.84   / 12.06   / 13.68
polyphase raw quadrature (deg)          0.24      -0.60     -0.65     -0.08
vga_code full-scale gain (dB)           8.44      10.39     7.38      11.15
vga_code gain trim low / high (dB)      -1.40     -1.59     -1.80     -1.46
                                        / 1.17    / 1.45    / 1.45    / 1.20
vga_code null (dB)                      -50.1     -52.1     -51.3     -51.5
driver_ac gain (dB)                     14.49     17.73     15.26     16.41
driver_ac largest Vce (V)               1.38      1.62      1.56      1.43
null residual (dB)                      -47.6     -49.1     -48.2     -48.9
null supply current (mA)                29.1      43.8      35.9      35.3
======================================  ========  ========  ========  ========

What failed, and what was done:

- The startup bench first found no operating point at ss_bcs and at
  slow_cold. The transients started from an operating point at zero supply,
  where the HBT self-heating model stalls at -40 C. Both transients now
  start from zero with ``uic``, which is where the supplies are.
- The startup bench then reported a dead start at ss_bcs. It was not dead:
  the bench still held the VGA references to 100 uA PTAT within 30% after
  they went to 120 uA. With the design value corrected it settles in
  0.64 us.
- At ff_cold the 100 us ramp stopped at 128 us with "timestep too small",
  and ngspice named the self-heating node of a VGA signal-pair HBT. That
  node is only where the convergence test looked first. The NaN came from
  the other supply order, whose vcc was at 0.73 V at that moment: the
  start-up kick had just turned the bias mirrors on, and the input
  buffer's sinks, which copy up to 10 mA at ff and -40 C, saturated within
  0.2 us while the followers could not yet conduct. Newton overshot on
  that edge and put NaN on the self-heating nodes of a follower and its
  sink, and ngspice does not recover from a NaN by shortening the step.
  The circuit does nothing wrong there, so it was kept, and the slow ramps
  run with trtol=3, which shortens the step only where the waveforms bend.
  A deck with only the bias, the input buffer and the driver, run at 121
  ramp times between 100 and 106 us, stopped five times with the default
  and never with trtol=3, and the bench at typ took 126 s against 130 s.
  Because both supply orders share one timestep, the failure depends on the
  step history, and small changes elsewhere made it come and go. The
  figures marked * are from ``signoff sim build/crossed.toml startup
  --corner ff_cold --samples 0`` with the fix, on the circuit of the commit
  "Drawn core: control lines spaced, DAC source tracks trimmed, one dummy
  tail for both DAC halves"; at the three locked corners the settling times
  did not move by more than 0.01 us.
  The first clean-clone CI run after this change failed its planted
  start-up fault: with the fault in place the fast ramp at fast_hot stopped
  at 0.70 us with "timestep too small" on a PTAT core device, so the row
  gave no value instead of a miss. The fast ramps now run with trtol=5
  (trtol=3 there made the faulted bias at typ run past the bench's
  4-minute time-out). With that, the faulted bench completes at all three
  corners and misses startup_reached at each, the bench passes at the three
  corners (0.84, 1.26 and 0.99 us), and ff_cold and ss_bcs start in 0.71
  and 0.65 us.
- driver_ac drives the driver 4 to 8 dB into compression, further than the
  compression row's sweep, and shows 1.62 V at ff_cold and 1.56 V at ss_bcs.
  The compression bench itself at ff, -40 C and 2.625 V
  (``signoff sim signoff/vilvec.toml compression --corner fast_hot --at
  temp=-40 --at vdd=2.625``) gives 1.488 V, under 1.5 V with 12 mV to spare,
  and 1.70 dBm of output P1dB.
- The VGA alone reaches only +1.17 dB of gain trim at ss_hot and +1.20 dB at
  ff_wcs. The trim is chosen at 27 C, where the states bench holds its reach
  to 1.2 dB, so this is a note for the datasheet rather than a miss.

Operating points of the macro benches
-------------------------------------

Every AC point of the states bench finds its operating point from zero, and
that is nearly all of the bench's time. The trials below ran on the extracted
core with the schematic input buffer, driver and bias, in decks outside the
project that hold the states bench's circuit text and six of its points
(s0_15, s2_15, s4_15, s16_15, s34_12 and s50_8 at the reset trim codes), with
``rusage`` after each point. The machine was shared with other runs, so the
seconds are for comparison within this table only.

=========================================  =========  ===============  ===============
simulator settings                         corner     iterations       seconds a point
=========================================  =========  ===============  ===============
present: dynamic gmin from zero, factor 3  typ        387 to 393       2.1 to 2.5
present                                    slow_cold  637 to 641       2.8 to 3.6
gmin factor 5, ``itl2=100``                typ        463 to 467       2.1 to 2.6
gmin factor 10, ``itl2=100``               typ        561 to 821       2.9 to 4.9
gmin factor 10, ``itl2=30``                typ        598 to 606       3.2 to 3.8
gmin factor 3, ``itl2=100``                typ        387 to 393       2.1 to 2.4
``gmin=1e-12`` in place of ``1e-14``       typ        377 to 383       1.4 to 2.5
``vntol=1e-4``                             typ        378 to 382       2.2 to 2.3
``abstol=1e-10``                           typ        387 to 393       2.4 to 2.5
``klu`` solver                             typ        412 to 462       1.7 to 2.2
``klu`` solver                             slow_cold  680 to 709       2.5 to 3.4
spice3 gmin stepping, 12 steps of 10       typ        over 35,000      stopped
source stepping alone, ``optran 0 0 1``     typ        35,148, failed   190
nodesets of all named nodes from s0_15     typ        493 to 495       4.1 to 4.5
transient operating point alone            typ        3,764 to 3,819   18 to 23
``uic`` transient from ``.ic``, then AC    typ        about 1,500      5.2 to 6.6
=========================================  =========  ===============  ===============

The transient operating point alone is ``optran 0 0 0 1n 100n 0`` after the
first point, and the ``uic`` transient is ``tran 1n 20n 0 1n uic`` from
``.ic`` values of every named node of s0_15 before each AC.

With source stepping alone every point of four tried at typ failed its
stepping and then its transient operating point ("timestep too small").

In a point at typ the matrix load takes 1.73 s of the 2.31 s of analysis,
and the LU factor 0.36 s.

Plain Newton from zero
   With gmin and source stepping off, the non-convergence list holds NaN on
   602 of its 630 nodes, the substrate and thermal nodes of every bias core
   HBT among them, and ngspice's VBIC reports NaN in its temperature
   limiting. The transient fallback then ran 35,451 iterations (200 s) and
   stopped at "timestep too small". The first iteration of an operating
   point sets every VBIC junction to its critical voltage with no
   temperature rise, whatever the solution before, so every HBT starts far
   on at once.

Nodesets from a neighbouring state
   Nodesets can hold only the 598 named nodes. The other 1,626 unknowns are
   internal to the devices (the PSP gate, source, drain, bulk and noise
   nodes, the r3_cmc resistor nodes and the VBIC internal collector and
   substrate). With nodesets from the solved s0_15, s0_15 itself converged
   in 12 iterations (1.0 s). The two other states tried, s2_15 and s16_15,
   failed their plain attempt (s2_15 with NaN on every node) and needed gmin
   stepping after it, about 100 iterations more than today.

Starting from the previous point's solution
   ngspice gives no route to it for an AC point. The AC analysis always
   starts its operating point with the junction initialisation above, and
   gmin and source stepping set the solution and the device states to zero
   first. The AC solve also leaves the last frequency's small-signal
   solution in the simulator's solution vector, so the next analysis never
   sees the previous DC solution, only the device states. The transient
   operating point that starts from that vector took 10 times the present
   iterations, because the capacitors take their starting voltages from it. The
   option ``noopac`` skips the operating point only for a linear circuit
   (the AC results with it were identical to the present ones), and a
   ``uic`` transient from fixed ``.ic`` values of every named node still
   needs its own operating point for the AC that follows.

Gmin schedule and tolerances
   The dynamic gmin steps never fail at factor 3 (``itl2=100`` gave the
   same count), and larger factors cost more iterations a step. Neither
   ``vntol`` nor ``abstol`` limits the steps. ``gmin=1e-12`` saves 2.6% and
   moves the outputs by at most 1.4e-7 relative, too little to be worth a
   change that every bench would share. Without ``rshunt`` the count is the
   same and the outputs move by 5e-6 relative, which we take as the scale of
   the bench's own noise. KLU takes 6 to 18% more iterations, and what it
   saves a point is within the spread of the shared machine, while the
   states that failed from zero with KLU before (see above) would fail again.

Repeated pin words
   The trim's sweep at the reset codes repeats the i_pos word (pi8) and the
   q_pos word (pq8 and gq4). A state simulated twice in one process, with
   another state between, gave the same output to all ten printed digits,
   because gmin stepping clears everything first. The command benches now
   simulate each set of pin levels once: 42 of the 45 trim points of a
   nominal run and 40 of the 41 nominal points of a sample. That saves three
   points, about 10 s, in each run of states, function, core_states and trim.

The kit buffers on the control pins
   The 23 ``sg13g2_buf_1`` that drive the control pins hold 92 of the 356 PSP
   transistors. With 1 ohm resistors in their place a point took 1.3 to 1.6 s
   against 2.1 to 2.4 s, and the outputs moved by up to 4e-4 relative
   (0.023 deg), so the buffers stay.

Slower operating points at fast_hot
   In the four-corner clean-clone CI run the states bench at fast_hot took
   56.7 minutes against 21.1 at typ. A copy of that run's deck cut to its
   first four points, run afterwards, took 1,706, 2,325, 900 and 749
   Newton iterations a point and 31.8 s of CPU time at fast_hot, against
   about 300 iterations a point and 9.2 s at typ. The previous circuit took
   about 1.4 times the typ time at fast_hot, so the driver and input-buffer
   changes for the gain at slow_hot (the 1 nH base inductor, the rising
   driver reference and the 400 uA input-buffer reference) made gmin
   stepping at fast_hot harder. Which
   node holds the stepping back has not been found yet.

Whole runs before and after
   ``signoff sim signoff/vilvec.toml states --corner slow_cold --samples 0``
   on the extracted core, before and after the repeats were dropped, printed
   the same figures to the last digit (phase 0.8758 deg, gain 0.1132 dB,
   quadrature 1.2093 deg, full-scale gain 5.1683 dB, 64-state phase
   0.8528 deg, trim codes 9 and 5, phase trim -11.079 / +12.880 deg, gain
   trim -1.647 / +1.353 dB, 30.4972 mA), and its results file was identical
   byte for byte. The trim took 42 points in place of 45. The runs took 34.8
   and 27.5 minutes, one core each, while other runs shared the machine, so
   the difference is the load and not the change. ``signoff sim
   signoff/vilvec.toml function --corner typ --samples 0`` after the change
   spent 1.2 minutes in the trim, 18.3 in the 37 ns transient and 0.9 in the
   32 AC states, and printed 32 states within half a step, 0.813 deg of
   transient phase RMS, 0.767 ns of settling, 3.185 deg against AC and
   89.87 mW, as the last clean-clone CI run printed them (0.77 ns, 3.2 deg,
   89.9 mW). The function bench was not run before the change. With ngspice
   as it is, every AC point
   still pays a whole gmin-stepped operating point, so the states bench
   keeps its time a point.

Phase trim steps on the drawn core
----------------------------------

On the extracted core the phase trim steps were uneven. The ``trim``
bench at typ (``signoff sim signoff/vilvec.toml trim --corner typ
--samples 0``) gave steps of 1.17 to 2.10 deg with 2.68 deg from code 7 to
code 8, and the bits acted as 1.29, 3.11, 6.41 and 13.20 deg (a least-squares
fit of the 16 codes). Trim could then leave 1.34 deg of quadrature near the
middle of the range. The phase trim also moved the I/Q gain by +1.05 dB at
code 0, about 0.08 dB per degree. The bank is now sized on the extracted
core for even steps, with the largest step at most 1.8 deg at every corner
and the reach rows kept.

Most of the work below was done with a scratch copy of the
``polyphase_trim`` deck in which the extracted core (``make extract``)
replaces the schematic network, the VGAs and the wire estimates, at 27 C
and 2.5 V with the corner's process, measured on the polyphase outputs
(outside the project, not kept). On the extracted core before this work it
gave every code within 0.03 deg and 0.002 dB of the ``trim`` bench at typ,
in 12 s a corner against 2 minutes. Every figure below is from the
extracted core.

Steps taken by the bank's own wiring
   Removing groups of the bank's extracted capacitors from a copy of the
   netlist (scratch deck, typ, bank before this work) shows where the steps
   go. Without any of them the bits are nearly binary, and the small bits
   lose the largest share to the wiring:

   ==========================================  ==============================  ============
   extracted capacitors removed                bits 0 to 3 (deg)               code 0 (dB)
   ==========================================  ==============================  ============
   none                                        1.29, 3.10, 6.40, 13.17         +1.05
   between the lines of neighbouring bits      1.47, 3.62, 7.10, 13.80         +1.16
   source to drain of each switch              1.61, 3.47, 7.27, 14.74         +1.31
   inner nodes to vss                          1.40, 3.29, 6.70, 13.88         +0.90
   gate lines                                  1.35, 3.23, 6.61, 13.54         +1.00
   every capacitor on a bank node              2.46, 4.86, 9.37, 17.80         +1.25
   ==========================================  ==============================  ============

   The drain line of each bit runs down to the channel next to the source
   line of the next bit (3.8 to 4.5 fF), and each open switch still passes
   2.2 to 9.1 fF of wiring between its own source and drain. The fixed part
   of that coupling is a larger fraction of the small bits, so bit 0 acted
   as 1.29 deg where bit 3 over 8 would be 1.65 deg.

Gain moving with the phase trim
   Each output of the last stage is (G VR + jwC VC) / (G + jw(C + CL)), with
   G the 60 ohm arm, C the series capacitance of the arm with its trim bank
   and CL the VGA input and the wiring. At the middle code G is about
   16.7 mS, wC about 19 mS (125 fF) and wCL about 15 mS (66 fF of VGA input
   and the wiring). More series capacitance then raises the arm's gain as
   well as turning its phase, by about 0.056 dB per degree for a purely
   capacitive trim (hand calculation). Without a load it would be
   -0.013 dB per degree, and it crosses zero near CL = 33 fF, which the VGA
   input alone exceeds. So a series-C trim in this network always moves the
   gain, and the extracted load on the outputs adds to it.

   The switch's on-resistance gives a set bit a resistive part, which turns
   the phase but lowers the arm's gain, against the capacitive part. Scaling
   the width of every trim switch in a copy of the netlist (scratch deck,
   typ, bank before this work) shows it:

   ============  ==============================  ============  ==============  ================
   switch width  bits 0 to 3 (deg)               reach (deg)   code 0 / 15     bit 0 / bit 3
                                                                (dB)            (dB per deg)
   ============  ==============================  ============  ==============  ================
   2 times       1.21, 2.77, 5.59, 11.38         -10.3 / 10.9  +1.29 / -0.81   -0.069 / -0.109
   as drawn      1.29, 3.10, 6.40, 13.17         -11.9 / 12.4  +1.05 / -0.54   -0.027 / -0.076
   0.7 times     1.22, 3.12, 6.58, 13.82         -12.3 / 12.7  +0.84 / -0.33   -0.006 / -0.058
   0.5 times     1.09, 2.99, 6.49, 14.06         -12.3 / 12.5  +0.56 / -0.11   +0.014 / -0.038
   0.35 times    0.90, 2.67, 5.98, 13.53         -11.6 / 11.5  +0.20 / +0.11   +0.035 / -0.013
   ============  ==============================  ============  ==============  ================

   A narrower switch also has smaller junctions, so the large bits gain
   reach. Bit 0 already has the highest on-resistance for its capacitance
   and loses its step when narrowed. The switches are now 1, 0.7, 0.6 and
   0.5 times their old widths (3.8, 5.32, 9.12 and 15.2 um, about 164, 117,
   68 and 41 ohm). In the scratch deck this gave -0.035 dB per degree for
   every bit at typ, -0.048 at ss and -0.022 at ff.

   The narrower switches make the phase at a fixed code follow the switch
   drive a little more. At ss, from 27 C and 1.2 V of vdd_dig to 85 C and
   1.08 V, the quadrature at the 16 codes moves by +0.12 to +0.71 deg with
   the new bank and +0.19 to +0.66 deg with the old one, and by -0.05 to
   +0.15 deg against -0.15 to +0.07 deg at -40 C (scratch deck, polyphase
   outputs, the trim codes held as production holds them).

Sizing attempts
   Each attempt sets the four MIM sides of every arm (both MIMs of a bit
   have the same side). The first three changed only the sides in a copy of
   the old extracted netlist, with the new switches, so they keep the old
   wiring; the others were drawn and extracted. Steps are from code k to
   k + 1 at typ, the worst step and the reach are over tt, ss and ff at
   27 C (scratch deck):

   ===  ===========================  =======================  ===================
   try  MIM sides, bits 0 to 3 (um)  worst step (deg)         least reach (deg)
   ===  ===========================  =======================  ===================
   1    4.30, 5.39, 7.24, 9.34       1.84 (ss, 14 to 15)      -10.15 / +10.54
   2    4.18, 5.42, 7.40, 10.15      1.84 (ff, 7 to 8)        -10.76 / +11.23
   3    4.17, 5.41, 7.38, 10.03      1.67 (ss, 14 to 15)      -10.67 / +11.12
   4    4.17, 5.41, 7.38, 10.03      1.98 (ff, 7 to 8)        -11.08 / +11.68
   5    3.97, 5.28, 7.19, 9.59       1.80 (ff, 7 to 8)        -10.31 / +10.77
   6    3.96, 5.50, 7.42, 9.81       1.98 (ss, 14 to 15)      -10.94 / +11.53
   7    3.97, 5.28, 7.19, 9.59       1.78 (ss, 14 to 15)      -10.42 / +10.89
   8    3.89, 5.42, 7.38, 9.80       1.67 (ss, 14 to 15)      -10.57 / +11.04
   ===  ===========================  =======================  ===================

   ::

      try  steps at typ, codes 0 to 15 (deg)
      1    1.67 1.46 1.61 1.23 1.56 1.40 1.54 0.06 1.55 1.42 1.58 1.26 1.65 1.50 1.72
      2    1.51 1.57 1.45 1.52 1.39 1.49 1.38 1.72 1.39 1.51 1.42 1.55 1.50 1.61 1.57
      3    1.51 1.56 1.45 1.52 1.39 1.49 1.38 1.50 1.39 1.51 1.42 1.56 1.50 1.61 1.56
      4    1.66 1.50 1.59 1.46 1.52 1.43 1.50 1.82 1.52 1.46 1.55 1.50 1.65 1.55 1.72
      5    1.56 1.28 1.51 1.42 1.45 1.24 1.43 1.65 1.45 1.27 1.47 1.45 1.56 1.31 1.61
      6    1.46 1.87 1.40 1.62 1.34 1.77 1.32 1.27 1.34 1.80 1.37 1.66 1.46 1.92 1.52
      7    1.61 1.33 1.55 1.37 1.49 1.28 1.47 1.48 1.48 1.31 1.51 1.40 1.60 1.36 1.67
      8    1.50 1.56 1.43 1.51 1.38 1.49 1.36 1.49 1.37 1.52 1.40 1.53 1.49 1.60 1.56

   Try 1 took bit 3 too far, so the step from 7 to 8 nearly vanished. Tries
   2 and 3 were made from a Jacobian of the bit weights against the four
   sides. Drawn (try 4), the same sides gave larger steps than in the copy,
   because the narrower switches carry less wiring and junction (bit 0
   gained 10% and bit 3 6%). In try 6 the output MIM of bit 2 no longer fitted
   beside bit 3, the output plates took three rows, and the wiring changed
   (48.25 fF on qn against 43.98 fF in try 5); the layout notes have the row
   rule. Try 7 is try 5 with the trim switches drawn 1.3 um apart, which
   cut the coupling between neighbouring bits from 3.6 to 5.1 fF to 2.5 to
   4.0 fF. Try 8 is the bank now, with the output MIMs of bits 2 and 3 in
   one row.

   The largest step left is at the far end of the range at ss and at the
   middle at ff. The phase is not linear in the arm capacitance, so a
   binary bank steps further at the ends of its range than in the middle,
   and the process corner tilts that one way or the other. Even steps of
   about 1.5 deg leave about 0.15 deg between the largest step and the row,
   and about 0.6 deg of reach beyond it at ss.

Result
   The ``trim`` bench on the extracted core with the bank now drawn
   (``signoff sim signoff/vilvec.toml trim --corner CORNER --samples 0``)
   gives the phase and I/Q gain at each code against code 8. slow_hot trims
   at the same process, 27 C and 2.5 V as slow_cold and gave the same table.

   ====  ================  ================  ================
   code  typ (deg / dB)    slow_cold         fast_hot
   ====  ================  ================  ================
   0     -11.75 / +0.605   -11.31 / +0.783   -12.23 / +0.423
   1     -10.25 / +0.537   -9.88 / +0.683    -10.67 / +0.386
   2     -8.69 / +0.498    -8.37 / +0.618    -9.06 / +0.372
   3     -7.25 / +0.429    -7.00 / +0.519    -7.55 / +0.331
   4     -5.74 / +0.375    -5.54 / +0.447    -5.98 / +0.299
   5     -4.36 / +0.307    -4.20 / +0.355    -4.56 / +0.253
   6     -2.86 / +0.266    -2.75 / +0.294    -3.01 / +0.235
   7     -1.50 / +0.199    -1.41 / +0.206    -1.62 / +0.188
   8     0 / 0             0 / 0             0 / 0
   9     +1.38 / -0.065    +1.39 / -0.082    +1.38 / -0.047
   10    +2.90 / -0.094    +2.94 / -0.118    +2.87 / -0.068
   11    +4.31 / -0.157    +4.38 / -0.195    +4.26 / -0.115
   12    +5.85 / -0.199    +5.92 / -0.240    +5.80 / -0.149
   13    +7.34 / -0.253    +7.49 / -0.301    +7.22 / -0.194
   14    +8.94 / -0.273    +9.15 / -0.320    +8.76 / -0.211
   15    +10.50 / -0.322   +10.82 / -0.370   +10.22 / -0.254
   ====  ================  ================  ================

   ================================  ========  =============  ========
   figure                            typ       slow_cold and  fast_hot
                                               slow_hot
   ================================  ========  =============  ========
   ptrim_step_max_deg                1.601     1.671          1.620
   ptrim_low_deg                     -11.00    -10.61         -11.42
   ptrim_high_deg                    +11.25    +11.53         +11.03
   gtrim_low_db                      -1.528    -1.642         -1.464
   gtrim_high_db                     +1.305    +1.346         +1.300
   phase trim code, gain trim code   7, 4      8, 5           8, 4
   quadrature left by the trim       -0.43     +0.18          +0.64
   ================================  ========  =============  ========

   Before this work the same bench gave 2.68, 2.52 and 2.90 deg of largest
   step (typ, slow_cold, fast_hot), and a reach of -11.88 / +12.44, -11.08 /
   +12.88 and -12.71 / +12.14 deg. The gain at code 0 fell from +1.05 to
   +0.61 dB at typ, from +1.29 to +0.78 dB at slow_cold and from +0.82 to
   +0.42 dB at fast_hot, so the gain trim keeps more of its range for the
   raw I/Q gain error (-0.19, -0.39 and -0.00 dB). The smaller bank also
   took the largest wiring load on a polyphase output from 51.64 to 44.19 fF
   (``signoff sim signoff/vilvec.toml core_load --samples 0``), still over
   our 42 fF row. The summing nodes stay at 27.88 fF.

   The ``states`` bench at typ on the extracted core (``signoff sim
   signoff/vilvec.toml states --corner typ --samples 0``, with the input
   buffer, driver and bias as schematics) trims to codes 7 and 4 and gives
   0.435 deg of quadrature error after trim (1.53 deg in the clean-clone CI
   run before), 0.537 deg of RMS phase error (1.11 deg), 0.0745 dB of RMS
   gain error (0.152 dB), 7.28 dB of full-scale gain (7.17 dB) and 0.520 deg
   of 64-state RMS phase error (1.10 deg). It prints the same trim figures
   as the ``trim`` bench. ``core_states`` in the core configuration
   (``signoff sim signoff/core.toml core_states --corner typ --samples 0``)
   gives 0.259 deg and 0.0638 dB (0.75 deg before). Over five mismatch
   samples at typ the ``trim`` bench (``--samples 5``) leaves -0.52 to
   +0.35 deg of quadrature by its own measurement of the five states, with
   phase trim codes 7 to 9.

   The same ``states`` bench at the other corners gives:

   ============================  ==========  ==========  ==========
   figure                        slow_cold   slow_hot    fast_hot
   ============================  ==========  ==========  ==========
   quadrature after trim (deg)   1.125       1.276       0.593
   RMS phase error (deg)         1.115       0.933       0.551
   RMS gain error (dB)           0.146       0.128       0.107
   full-scale gain (dB)          5.33        1.49        9.07
   64-state RMS phase (deg)      1.098       0.915       0.540
   ============================  ==========  ==========  ==========

   slow_cold and slow_hot trim at 27 C to code 8 and then run at -40 C or
   85 C with 1.08 V of vdd_dig, where the quadrature drifts as in the entry
   above. The
   full-scale gain at slow_hot misses the specification's 3 dB as before
   (finding 27 of the design review), which this bank does not change. The
   states bench was not run on mismatch samples with this bank, so the
   quadrature mismatch row is not verified. The ``compression`` bench at
   slow_cold gives -2.46 dBm of output P1dB (-2.54 dBm in the CI run
   before).

   The schematic block bench ``polyphase_trim`` had no wiring on the bank's
   inner nodes, so with this bank it gave 0.04 deg from code 7 to code 8
   and up to 2.68 deg elsewhere, with -15.06 / +15.97 deg of reach (typ).
   It now carries the bank's wiring as estimates taken from the extracted
   ip arm (every capacitor of 0.45 fF and up on a bank node, the same for
   all four arms), and the output estimates keep 42 fF in all. At typ
   (``signoff sim signoff/vilvec.toml polyphase_trim --corner typ
   --samples 0``) it gives steps of 1.42 to 1.66 deg, -11.13 / +11.53 deg
   of reach and +0.57 dB at code 0, against 1.36 to 1.60 deg, -11.00 /
   +11.25 deg and +0.61 dB from the ``trim`` bench on the extracted core.
   At the corners' own temperatures and supplies the block bench gives
   -10.59 / +11.60 deg with a largest step of 1.74 deg at slow_cold,
   -10.50 / +11.19 and 1.65 deg at slow_hot, and -11.52 / +11.22 and
   1.63 deg at fast_hot. The bank is still judged on the extracted core.

Full-scale gain at slow_hot
---------------------------

At ss, 85 C and 2.375 V with wcs passives and HBT the states bench gave
1.30 dB of full-scale transducer gain on the extracted core, against the
specification's 3 dB, where slow_cold gave 5.17 dB and typ 7.17 dB. The
entries below find where the gain went and what was changed, with the
figure each attempt gave.

Where the gain goes
~~~~~~~~~~~~~~~~~~~

The stage gains come from a deck outside the project (under ``build/``)
that builds the states bench's testbench with the extracted core and the
schematics of the other blocks, and runs AC at 24.125 GHz on the four
full-scale states with the trims at their reset codes (8 and 4). Each stage
is the ratio of its differential output to its input: the input match is
the macro's input over the source voltage, the input buffer its output over
the macro's input, the polyphase stage the I (or Q) output of the network
over the buffer output, the VGA the summing node over that, and the driver
the output over the summing node. The total is ``20 log(2 |vout|)``, as in the
states bench. I and Q differ only in the polyphase stage, and the figures
are for i_pos and q_pos.

===================  =========  =========  =========
stage (dB)           typ        slow_cold  slow_hot
===================  =========  =========  =========
input match          -5.79      -5.46      -5.64
input buffer         -2.48      -2.46      -3.96
polyphase, I / Q     -10.01 /   -10.04 /   -10.31 /
                     -10.32     -10.57     -10.86
VGA                  4.31       2.02       2.00
driver               15.28      15.14      13.40
total, I / Q         7.33 /     5.21 /     1.51 /
                     7.01       4.68       0.96
===================  =========  =========  =========

===========================  =========  =========  =========
operating point              typ        slow_cold  slow_hot
===========================  =========  =========  =========
ib_inbuf (uA)                99.9       90.9       91.2
ib_vga_i, ib_vga_q (uA)      120.1      84.7       130.1
ib_driver (uA)               200.0      182.0      182.6
input follower (mA)          6.38       6.34       3.88
VGA signal pair, I (mA)      2 x 2.26   2 x 1.43   2 x 2.32
driver pair (mA)             2 x 5.37   2 x 4.79   2 x 4.78
vcc current (mA)             35.34      30.17      29.14
===========================  =========  =========  =========

From slow_cold to slow_hot, which differ only in temperature, the total
falls 3.7 dB. The driver takes 1.74 dB of it: its tail is flat, so its gm
falls as I / Vt. The input buffer takes 1.50 dB, because its sinks fall
from 6.3 to 3.9 mA. The sinks' base current (13 uA each, beta 290) comes
out of a 91 uA reference, and the copy ratio was set by a difference of
Vbe, which shrinks as Vt grows. The polyphase stage loses 0.27 dB, mostly
to the follower's higher output impedance. The VGA gain does not move with
temperature, since its tail is PTAT. It is 2.3 dB lower at the slow
corners than at typ, which is process and not temperature.

Attempts
~~~~~~~~

Every figure in this table is from the deck above at slow_hot (i_pos, the
larger of I and Q; q_pos is 0.55 dB lower), extracted core.

=================================================  =======  =======  ========
change                                             VGA      driver   total
                                                   (dB)     (dB)     (dB)
=================================================  =======  =======  ========
none                                               2.00     13.40    1.51
ideal 6.3 mA sinks in the input buffer             2.01     13.40    2.73
driver tail 20% larger                             1.87     14.21    2.19
both                                               1.88     14.21    3.41
input-buffer reference 400 uA (kept)               2.01     13.40    2.27
and a driver pair of Nx = 4                        3.85     10.63    1.35
and a driver pair of Nx = 6                        2.87     12.38    2.12
and a driver pair of Nx = 16                       -0.61    14.92    1.18
and 1.5 nH across the driver bases                 4.04     13.85    4.75
and 1 nH across the driver bases                   5.12     14.08    6.06
and 700 pH across the driver bases                 6.26     14.40    7.52
and 500 pH across the driver bases                 6.39     14.83    8.08
1 nH and a rising driver reference (kept)          5.04     14.47    6.37
=================================================  =======  =======  ========

A larger driver current buys gain at hot, but much of it goes again in
the summing load, because the pair's input capacitance grows with its gm.
The pair size is at its optimum at Nx = 8. What costs the most is that
input capacitance itself on the 90 ohm summing load, so a differential
inductor (our Q = 10 model) across the driver's bases now tunes most of it
out. The bases share one DC level, so it carries no DC. With 1 nH the gain
peaks near 19 GHz and is 1 dB lower at 24.125 GHz (an AC sweep of i_pos at
typ from 1 to 100 GHz, the same deck).

That gain is the same at every temperature, and at ff, -40 C and 2.625 V
the cascode's Vce is set by the saturated swing, which grows with the
drive. The compression bench there gave 1.526 V with 700 pH and 1.513 V
with 1.5 nH, both over the 1.5 V limit, with the flat driver reference
(``signoff sim signoff/vilvec.toml compression --corner fast_hot --at
temp=-40 --at vdd=2.625``). The driver reference now has twice the PTAT
share of a flat output and a quarter of its Vbe/R share, which keeps it at
200 uA at 27 C and makes it rise about 0.15% a degree, so the tail is
about 9% lower at -40 C and 9% higher at 85 C than before. At ff and
-40 C that takes the saturated swing down more than the inductor raised
it, and at slow_hot it adds 0.3 dB.

The input-buffer sinks now copy a 400 uA reference (the bias's flat
output made four times wider) through 250 ohm against 11.5 ohm. The
reference runs at 0.6 of the sinks' current density, so the ratio is set
by the degeneration and hardly moves with temperature, and the sinks' base
current is about 10% of the reference. The sinks carry 6.43 mA at typ,
5.87 mA at slow_cold and 5.35 mA at slow_hot, and 7.5 mA at ff and -40 C,
where the old copy reached 10.2 mA.

The same deck on the final circuit:

===================  =========  =========  =========  =========
stage (dB)           typ        slow_cold  slow_hot   fast_hot
===================  =========  =========  =========  =========
input match          -5.79      -5.47      -5.60      -6.16
input buffer         -2.46      -2.53      -3.26      -2.35
polyphase, I / Q     -10.01 /   -10.04 /   -10.30 /   -10.02 /
                     -10.32     -10.57     -10.84     -10.16
VGA                  7.39       5.35       5.04       9.08
driver               16.07      15.48      14.47      16.70
total, I / Q         11.22 /    8.81 /     6.37 /     13.27 /
                     10.91      8.28       5.83       13.14
===================  =========  =========  =========  =========

===========================  =========  =========  =========  =========
operating point              typ        slow_cold  slow_hot   fast_hot
===========================  =========  =========  =========  =========
ib_inbuf (uA)                399.7      363.6      364.9      442.0
ib_vga_i, ib_vga_q (uA)      120.1      84.7       130.1      159.1
ib_driver (uA)               201.6      164.8      199.7      243.0
input follower (mA)          6.43       5.87       5.35       7.22
driver pair (mA)             2 x 5.41   2 x 4.36   2 x 5.19   2 x 6.55
vcc current (mA)             35.83      28.56      33.28      44.18
===========================  =========  =========  =========  =========

The start-up bench's operating point at full supply then failed at
slow_hot: gmin stepping, true gmin stepping and source stepping all
failed, the transient fallback ran past the bench's time-out, and the row
gave no value. With any one of the three changed blocks back at its old
version the same operating point converged in 8 s (a copy of the bench's
deck with the control cut to the operating point, outside the project), so
this is the search, not the circuit. The plain Newton attempt converges
there, so the bench now runs it before gmin stepping (``optran 1 1 1 1n
10n 0`` before its ``op``).

Results
~~~~~~~

Figures of the final circuit, extracted core, each from one
``signoff sim signoff/vilvec.toml BENCH --corner CORNER --samples 0``
with the conditions named (``--at`` where the corner's own were moved).

=================================================  =============  ===============
figure, bench and condition                        before         after
=================================================  =============  ===============
full-scale gain, states, slow_hot (dB)             1.30           6.14
phase / gain RMS, states, slow_hot (deg / dB)      0.79 / 0.12    0.81 / 0.12
quadrature after trim, states, slow_hot (deg)      1.39           1.43
phase trim reach, states, slow_hot (deg)           -11.1 / +12.9  -11.08 / +12.88
gain trim reach, states, slow_hot (dB)                            -1.65 / +1.36
output P1dB, compression, slow_cold (dBm)          -2.54          -0.89
output P1dB, compression, slow_hot (dBm)                          -0.81
largest Vce, compression, ff, -40 C, 2.625 V (V)   1.486          1.470
largest Vce, compression, fast_hot, 85 C (V)       1.416          1.408
largest Vce, compression, tt, -40 C, 2.625 V (V)                  1.387
largest Vce, compression, tt, 85 C, 2.625 V (V)                   1.382
largest Vce, compression, ss, -40 C, 2.625 V (V)                  1.308
largest Vce, compression, ss, 85 C, 2.625 V (V)                   1.397
supply power, function, typ (mW)                   89.9           91.1
states within half a step, function, typ           32             32
settling, function, typ (ns)                       0.77           0.68
transient against AC, function, typ (deg)          3.2            1.21
residual, null, typ, 20 samples (dB)               -30.7          -30.71
bias outputs against nominal, null, typ (%)        7.6            7.56
bias loop phase margin, bias_loop, slow_hot (deg)  88.6           89.2
start-up settling, startup, typ (us)               0.84           1.44
start-up settling, startup, slow_hot (us)                         2.51
=================================================  =============  ===============

In the "before" column the slow_hot states figures are those of the
states bench run that first showed the shortfall, the P1dB at slow_cold,
the supply power, the function, null and typ start-up figures are the
README's clean-clone run, and the two Vce figures and the phase margin are
runs of the previous circuit with the same commands. The start-up bench
was not run at slow_hot on the previous circuit. It settled in 1.80 us at
ss and 85 C on an earlier circuit (crossed corners above). The four times
wider input-buffer output and the larger driver output add gate
capacitance to the mirror, which the kick must pull down. The planted
start-up fault is still caught at typ (``signoff sim`` of the startup
bench on a copy with the fault's patch: ``startup_reached`` 0, with the
faulted bias at 4.4 mA on each VGA output).

At ff, -40 C and 2.625 V the driver's cascode still sets the largest Vce:
0.820 V DC, 0.579 V fundamental and 0.075 V second harmonic, so the margin
there is 30 mV. At fast_hot the driver gives 1.408 V (0.730 V DC, 0.559 V
fundamental) and the input buffer 1.367 V. At slow_cold the driver now
compresses first (0.61 of the 1 dB), and at slow_hot the input buffer does
(0.48 dB, with the followers' least current at 1.23 mA against 5.26 mA in
the sinks), so more P1dB at hot would come from the sinks.

The start-up bench at slow_cold ran past its 4-minute time-out, on this
circuit and on the previous one alike (4.2 CPU minutes each, run one after
the other on the same machine), so it gave no value at that corner either
way.

Not run on this circuit: the states bench at typ, slow_cold and fast_hot
(the stage-gain deck gives their full-scale gain as 10.9 to 11.2, 8.3 to
8.8 and 13.1 to 13.3 dB at the reset trim codes), the mismatch rows of
the states bench, the function bench at the other corners, the model
bench, bias_loop at typ, slow_cold and fast_hot, and startup at
fast_hot.

Decoder flow
------------

The figures here come from the routed decoder of ``flow/decoder.sh``,
timed by ``python3 -m vilvec.decoder_flow`` (with ``--reuse`` on a run
folder of the script, or under ``signoff sim signoff/vilvec.toml
decoder_flow``). The machine was shared with a CI run throughout, so the
times are wall times under load with two router threads.

Detailed routing took most of the flow
   With the flow's default speed mapping, Yosys made 1274 cells
   (14,326 um2) of the ROM and the output registers, with 50 cells of
   buf_8 and buf_16. The detailed router started at 1001 violations,
   mostly Metal2 spacing and shorts, reached zero after five passes, and
   took 965 s of the 1031 s flow. Global routing used at most 32% of any
   layer, so this was not congestion. With area mapping (``ABC_AREA = 1``)
   the routed decoder has 878 cells and 8,243 um2, the router starts at
   450 violations and takes 404 to 434 s, the whole flow 463 to 481 s, and
   the setup slack at the slow corner grows from 0.508 to 0.649 ns.

The gate-level run of the routed netlist is functional only. The kit's
cell models give every path a delay of 0, and Icarus reads their
``specify`` blocks without ``-gspecify`` (it warns that it cannot take
their edge-sensitive ``ifnone`` paths), so the slack rows alone judge
timing. One derate command with both ``-early`` and ``-late`` stops
OpenROAD with STA-0110 and exit status 1 on this netlist, which the bench
reports as a failed timing run.

Datasheet
---------

States lost from the run folder on a retry
   The states bench wrote its complex outputs to ``results.txt`` with
   ``wrdata`` and deleted that file before running the failed points
   again, so after a retry the folder held only the retried points and the
   datasheet had nothing to read per state. The bench now writes
   ``states.csv`` from the merged results, one line a state and frequency
   with its decoder words, trim codes, output and the phase and gain error
   that its figures were taken from. A point run again from a fresh start
   appears once, with the retry's output. The compression bench likewise
   writes ``compression.csv``, its output against input level at each
   frequency with the 1 dB point. Neither changes a printed figure.

Verilog-A model
---------------

The model is four Verilog-A modules in ``model/`` (input buffer, polyphase
network, VGA and driver), compiled by ``make osdi`` into ``build/model/``
and wired by ``model/vilvec.sp``, which has the ports of the macro. Each
block writes its output as a x + b x90, where x90 leads the block's input
x by 90 deg at 24.125 GHz. The ``model`` bench fits every parameter at the
corner on the macro with the extracted core (the input buffer, driver and
bias are their schematics), runs the production trim from the same points,
and then runs the 32 full-scale states with the trimmed codes on the model
and on the transistors. The agreement figures take each state relative to
state 0 and keep the worst of the three frequencies.

The parameters come from 62 AC points and one transient at the corner,
with probes on the buffer output and the summing node:

=========================================  ==================================================
parameters                                 taken from
=========================================  ==================================================
rterm, cterm                               input admittance, every point
g_in, t_in                                 buffer output over the macro input
weights, K, f0, f1, f2 of each VGA         summing node over buffer output, each DAC bit
                                           alone and codes 52, 73, 111 and 127, less the null
r0, rbit0 to rbit3, r2, e0, e1, e2         q_pos over i_pos at each phase trim code, each
                                           less the null, over the two laws' ratio at 127
gbit0 to gbit2, pbit0 to pbit2             q_pos at each gain trim code against code 4
i_leak_a, i_leak_b                         the null state
g_d, t_d                                   output over summing node, full-scale points
A_sat, n, alpha, beta of buffer, driver    i_pos at -25, -12, -9, -6 and -3 dBm in
                                           one transient, 2 periods settling and 2 measured
=========================================  ==================================================

The Q VGA keeps the I VGA's scale and angle, so r(k) and e(k) carry every
I/Q difference at full scale and the two VGAs differ only in the shape of
their laws. The negative states are used by the trim only. A parameter
taken from them would share a sign-pin slip at the top level, which is what
the planted fault ``tests/faults/model_sign_pins.patch`` must show.

Results, each from ``signoff sim signoff/vilvec.toml model --corner CORNER
--samples 0 --out build/signoff/model_CORNER`` at commit "Model: input
termination fitted from the macro's input admittance", extracted core. The
minutes are wall time on a machine shared with another CI run and two
other benches.

===========================  =======  =========  ========  ========
figure                       typ      slow_cold  slow_hot  fast_hot
===========================  =======  =========  ========  ========
phase agreement (deg)        0.62     1.11       1.06      0.74
gain agreement (dB)          0.134    0.163      0.138     0.141
trim codes (ptrim, gtrim)    7, 4     8, 5       7, 5      8, 4
state 0, model against       +0.07 /  -0.02 /    +0.08 /   -0.04 /
transistors (dB / deg)       -0.71    -0.05      -0.65     -0.01
K of the I VGA               0.788    0.849      0.814     0.704
e1 (deg a code)              1.468    1.449      1.429     1.466
input to output AM-AM,       0.21 /   0.54 /     0.16 /    0.37 /
AM-PM against (dB / deg)     3.3      3.8        1.5       3.9
minutes                      3.6      6.5        6.8       7.0
===========================  =======  =========  ========  ========

The worst phase is at 24.00 GHz in state 36 (p = 36, both words negative)
at three corners, and at 24.25 GHz in state 20 at fast_hot.

Chained blocks stopped the transient
   With x90 = ddt(x) / w0 in every block, a sine that starts at t = 0 has a
   corner in its slope, and three blocks on it is an impulse: the model's
   first transient stopped at 5 fs with "Timestep too small". Each module
   now takes x90 from an inner node through a pole at 10 w0 and corrects it
   to lead x by exactly 90 deg at 24.125 GHz. The AC at 24.00 and 24.25 GHz
   moves by about 0.03 deg a block, and the modules' tests hold the exact
   response.

Model gain 0.15 dB low
   The driver module's 10 kohm input sat across the 90 ohm a side summing
   resistors, so the model's gain was 1.8% below its fitted value (found by
   the chained-module test). The module inputs are now 1 Gohm.

Absolute phase 7.3 deg off
   With a 100 ohm termination the model's state 0 stood 7.34 deg and
   0.32 dB from the transistors' at typ, because the macro's input is
   107.7 ohm in parallel with 18 fF. The termination is now fitted from the
   input admittance, which leaves +0.07 dB and -0.71 deg at typ. The rows
   take the states relative to state 0, so neither offset reaches them.

Trim banks not binary in gain
   With r(k) = r0 + r1 (k - 7.5) the polyphase fit missed by up to 0.12 dB
   (-0.115 dB at code 8, the trim code at slow_cold), and one gain trim
   step of 0.39 dB a code missed by 0.14 dB, since the step from code 3 to
   code 4 is 0.28 dB where the others are 0.38 to 0.43 dB. The gain now
   follows the bits (rbit0 to rbit3 with a square term, and a gain and a
   phase per gain trim bit), with the phase e(k) still a quadratic. A refit
   of the same points gave 0.01 dB at worst for the polyphase and 0.03 dB
   for the gain trim, and the agreement went from 0.75 / 0.92 / 1.19 deg
   and 0.181 / 0.141 / 0.194 dB to 0.62 / 1.11 / 1.06 deg and 0.134 /
   0.163 / 0.138 dB at typ, slow_cold and slow_hot.

A module edit the bench did not see
   The first typ figure (0.93 deg) came from a polyphase module compiled
   before the sign of e(k) was fixed, because signoff loads what is in
   ``build/model``. Run ``make osdi`` after every change in ``model/``. The
   rule writes a new file and moves it into place, so a run that has the
   old module loaded keeps it intact.

What the model leaves out
   Each VGA has a part of its output that does not follow the sign pin. At
   typ (i_pos + i_neg) / 2 lies (-0.0042 - 0.0021j) of the full-scale vector
   from the null, alike in both VGAs, so each negative state moves by up to
   0.3 deg and 0.08 dB against its positive partner. The model cannot take
   this from the positive states, and it is the largest part of the phase
   figure. The core also has AM-PM of its own, +3.4 deg at -3 dBm at typ
   (buffer -1.7 deg, driver -4.2 deg), and the driver's AM-PM changes sign
   (+0.27 deg at -12 dBm, -4.16 deg at -3 dBm), which alpha Y2 / (1 + beta
   Y2) cannot follow. The input-to-output AM-PM of the model is therefore
   up to 3.9 deg from the transistors', while the AM-AM is within 0.54 dB.

The planted fault was checked by hand at typ: a copy of the project and
its build under ``build/``, the patch applied with ``patch -p1``, and the
same ``signoff sim`` command in the copy. The phase agreement was
179.94 deg (state 48 at 24.25 GHz), with the trim out of range (raw
quadrature 112.5 deg, codes 0 and 0), and the bench still printed every
figure. The fault was not run at the other three corners.

``make model`` runs the bench at the four corners and then
``vilvec.model_records``, which writes every state (64 phase codes, 16
magnitude codes, three frequencies) and the four full-scale states at the
five levels of the compression transient, on the model with each corner's
fit and trim codes, into ``build/model_records/COMMIT``. ``make model``
was run end to end at commit "Model records: the 32-state figure from the
32 states alone" (24.7 minutes, the bench's figures identical to the table
above, the records step 25 s). On the model the 32-state phase RMS after
trim lies between 0.31 and 0.65 deg at full scale and reaches 1.59 deg at
the lowest magnitude codes (slow_hot, 24.25 GHz). These figures are the
model's and have not been held against the transistors below the
full-scale states.

Not built or run: the trim over a few hundred parts in ``make model``, the
model bench on mismatch samples, and ``signoff run`` with the model bench
and its fault in CI, so the CI minutes of the bench (about 24 minutes at
four corners on this machine, and as much again for the fault's four
reruns) are not measured on a clean clone.

Trim over parts on the model
----------------------------

``make model`` ends with the production trim over 300 parts on the model,
written by ``vilvec.model_records`` (with ``vilvec.model_parts``) as
``parts.csv`` and ``parts_summary.txt`` beside the other records. The
spread comes from the states bench of a whole signoff run, given as
``SPREAD_RUN`` (default ``build/signoff/vilvec``). Each mismatch sample
``CORNER_sample_N`` prints ``quadrature_raw_deg`` and ``iq_gain_raw_db``,
and we take it less the nominal part of the same corner, then the mean and
the sample standard deviation (n - 1) of the five offsets. A run without
samples, or a sample log with the line missing or garbled, stops the target
before any simulation.

The parts are drawn with seed 1, normal and independent in quadrature and
gain, and each column is scaled to the estimated mean and sigma exactly, so
the draw adds no error of its own to an estimate from five samples. At every
fitted corner a part moves e0 of the polyphase module by its quadrature
offset and scales r0, rbit0 to rbit3 and r2 by its gain offset, so no
module changes. The trim tables on the model then do not depend on the
part, and they are taken once a corner from the nominal model over the
states bench's 41 points, as production takes them from the nominal
circuit. Each part is measured on its five states at the reset trims, the
codes come from ``trim.solve``, and the 32 full-scale states are simulated
with them. All parts sit side by side in one deck, each with its own source,
load and trim pins, so a corner takes three ngspice runs (the nominal tables,
five states, 32 states). On the model the trim is taken at the corner
itself, as in the model bench, and not at 27 C and 2.5 V. The spread of the
typical samples is applied at every corner.

Control section slower than the analyses
   The first 300-part deck took 300 s of CPU at one corner, where its 37 AC
   analyses took about 37 s. Every ``let`` searches the plot's 11,137
   vectors, and 300 of them a state cost about 6 s. The deck now saves only
   the parts' outputs, which brought a corner to 47 s of CPU.

Results from the model, fitted on the extracted core by ``signoff sim
signoff/vilvec.toml model --corner CORNER --samples 0 --out
build/signoff/model_CORNER`` at typ and slow_hot, then ``python3 -m
vilvec.model_records`` on those two folders with ``--spread`` on the whole
signoff run of the README's results (commit "Polyphase trim bench: 400 uA
input-buffer reference; start-up bench time-out 10 minutes"). Its five
samples at typ give a quadrature offset of -0.258 deg mean and 1.231 deg
sigma, and an I/Q gain offset of -0.109 dB mean and 0.299 dB sigma. Each
figure is the worst of the three frequencies for a part.

========================================  ==============  ==============
300 parts, after trim                     typ             slow_hot
========================================  ==============  ==============
in trim range                             300             299
phase RMS, worst / 99th percentile        0.74 / 0.72     0.78 / 0.71
gain RMS (dB), worst / 99th percentile    0.120 / 0.116   0.136 / 0.125
quadrature, worst / 99th percentile       1.59 / 1.48     1.65 / 1.43
parts over a limit of the specification   0               0
CPU of the records step (s)               53              104 (both)
========================================  ==============  ==============

Phases are in degrees. The part out of range at slow_hot has a raw I/Q
gain of -1.38 dB, a part 2.9 sigma low on gain, beyond the +1.23 dB that
the gain trim reaches on the model at slow_hot. Its trimmed figures still pass (0.56 deg, 0.10 dB,
0.42 deg). Every part's raw figures on the model lie within 7.2e-05 deg
and 3.6e-06 dB of the nominal part's plus its drawn offsets.

Gain trim moves the quadrature
   The quadrature after trim reaches 1.59 deg at typ, where the phase trim
   alone leaves at most 0.8 deg. Its worst parts sit two gain trim codes
   from reset. On the extracted core each gain trim code also turns the Q
   path by about 0.4 deg (+0.45, +0.83 and +1.14 deg at codes 5 to 7 at
   typ, from the model bench's transistor points), and the production trim
   does not see it, since the states bench's gain trim table carries no
   phase. 29 parts at typ and 78 at slow_hot need two codes or more. A trim
   that picks both codes together with the gain trim's phase would leave at
   most 0.94 deg (typ) and 0.92 deg (slow_hot) of quadrature averaged over
   the band, against 1.52 and 1.59 deg now. That estimate comes from the
   model's tables and was not simulated. The production trim now carries the
   gain trim's turn and picks both codes together (Production trim with
   the gain trim's turn, below).

Not run: the model bench at slow_cold and fast_hot, so the trim over parts
has no figures there, and ``make model`` end to end. The spread rests on
five samples, and the draw takes quadrature and gain as independent.

Time step of the function transient
-----------------------------------

The function bench's 37 ns transient is the longest single ngspice run of a
corner. In the last clean-clone CI run (commit "Polyphase trim bench: 400 uA
input-buffer reference; start-up bench time-out 10 minutes") it kept 52026
time points at typ. The first word reaches the pins at 4.52 ns, and up to
then the step sits at its 1.5 ps limit (about 680 points a ns). From then on
it falls to a median of 0.68 ps, about 60 points a carrier period, and
stays there through the measuring windows as much as around the word
changes. The step length swings at twice the carrier frequency, so the
truncation error on the 24 GHz carrier sets it. Nearly all of the 355 steps
below 0.2 ps fall at the clock edges and the word change, and steps of 0.2 to
0.3 ps come 0.25 to 0.4 ns after a change, while the DAC switch gates move.
Neither edge costs much against the carrier.

The carrier costs so many points because ngspice reduces trtol from 7 to 1
for the whole circuit as soon as it holds an XSPICE device, and the bench
holds the decoder's bridges and its d_cosim instance. The log says so in one
line ("Reducing trtol to 1 for xspice 'A' devices"). A ``trtol`` option in
the deck is then ignored (``trtol=1000`` gave the same points as the
default), and only the control variable ``xtrtol`` sets it. Note that the
trim and AC runs hold no XSPICE device, so they run with trtol 7.

Trials on a cut deck
~~~~~~~~~~~~~~~~~~~~

Every trial ran the bench's own transient deck (``transient_bench`` in
``vilvec.function``) at typ on the extracted core with the trim codes 7 and
4, with only the settings in the table changed. The decoder bench was
started at its eleventh state, so the deck holds the six states p = 20 to
30 (p = 24 and p = 26 are among the slowest and furthest from AC in the CI
run) and stops at 11 ns. The windows, settling and AC differences were taken
by the bench's own code, against the AC of the same states from the CI run
above (same circuit text and trim codes). Each figure below is the largest
difference over the six states from a converged run, after the common
phase and gain shift of the whole run is removed, as every figure of the
bench removes it. Two converged runs, gear and trap at a fixed 0.25 ps step,
agree within 0.0024 deg, 0.0002 dB and 0.0006 ns, so the trap run at
0.25 ps is the reference. CPU seconds are from ``/usr/bin/time`` on a
machine shared with other runs, so the Newton iterations are the better
measure of cost.

===============================================  ========  ========  ==========  =====  =========  =========  =======  ========
settings (reltol 1e-4 unless given)              accepted  rejected  iterations  CPU s  phase      gain       settle   from AC
                                                                                        (deg)      (dB)       (ns)     (deg)
===============================================  ========  ========  ==========  =====  =========  =========  =======  ========
present: gear, 1.5 ps limit, trtol 1             12958     3488      49304       306    0.209      0.0097     0.204    0.648
gear, 1.5 ps, trtol 1, reltol 1e-3               7902      706       25507       174    0.070      0.0077     0.077    0.318
trap, 1.5 ps, trtol 1                            10264     2341      37936       246    0.130      0.0038     0.058    0.337
trap, 1.0 ps, trtol 1                            12273     1440      41181       256    0.062      0.0018     0.036    0.201
gear, 1.5 ps, ``xtrtol=7``                       8309      1046      28483       200    0.155      0.0126     0.157    0.817
trap, 2.07 ps (a twentieth of a period), xtrtol  6044      833       21118       159    0.309      0.0090     0.261    1.025
trap, 1.5 ps, xtrtol                             7612      185       23722       161    0.069      0.0024     0.057    0.324
kept: trap, 1.0 ps, xtrtol                       11176     21        33762       251    0.008      0.0011     0.0013   0.020
gear, fixed 0.25 ps                              44165     1         131781      836    0.0024     0.0002     0.0006   0.006
===============================================  ========  ========  ==========  =====  =========  =========  =======  ========

The present setting is not converged. It sits 0.21 deg, 0.0097 dB and
0.20 ns from the converged run. At p = 26 it settles in 0.625 ns against
0.421 ns converged, and p = 24 lies 1.14 deg from AC against 0.59 deg. The
error is not a common shift. We read it as follows. The step set by the
truncation error differs from state to state and within a state, and the
gear rule's frequency warp at 24 GHz (about a third of (omega h) squared)
follows the step, so each state moves by its own amount. A step held at one
length gives every state nearly the same warp, which the common offset then
removes. The trapezoidal rule warps four times less than gear at the same
step and does not damp.

With ``xtrtol=7`` the step stays at its limit nearly everywhere, and only
21 steps were rejected. Trap at 1 ps agrees with the converged run within
0.008 deg, 0.0011 dB and 0.0013 ns, with 32% fewer Newton iterations than
the present setting. Trap at 1.5 ps costs half the iterations but is
0.069 deg and 0.057 ns away, and at 2.07 ps the rejected steps return and
it is further away than the present setting. The bench now runs
``.options method=trap reltol=1e-4``, ``set xtrtol=7`` and a 1 ps step
limit. The reltol of 1e-3 gave fewer iterations, but it also loosens every
Newton solution, and gear with trtol restored is worse than trap at every
step tried. Against the present setting instead of the converged run, no
trial agrees within 0.05 deg and 0.01 ns, because the present setting itself
is 0.2 deg and 0.2 ns off. The rise time of the word edges and the length of
the windows were left as they are, because neither edge costs many points
and settling at slow_cold already reaches the end of its window (0.959 ns).
Steps between 1.0 and 1.5 ps were not tried.

The same check was made at slow_cold (trim codes 8 and 5, the CI run's AC
at slow_cold), with the decoder bench started at its third state, so the
deck holds p = 4 to 14 and p = 8, the state furthest from AC at that corner.
Against trap at a fixed 0.25 ps, the old setting lies 0.42 deg, 0.030 dB and
0.149 ns away (15364 steps tried, 3195 of them rejected, 45517 iterations).
The new one lies 0.037 deg, 0.0031 dB and 0.018 ns away (11172 steps, 1
rejected, 33671 iterations). Its settling differs by more than 0.01 ns at
p = 4 (+0.016 ns) and p = 6 (-0.018 ns). Both enter the tolerance late and
slowly, so a small phase difference moves the crossing. p = 8 and p = 12
settle at the end of the window (0.959 ns) in every run.

Whole runs with the new setting
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vilvec.toml function --corner CORNER --samples 0`` was
run at typ and slow_cold on the extracted core with the schematic input
buffer, driver and bias, and is compared below with the CI run above.

=========================  ==============  ==============  ==============  ==============
figure                     typ, CI run     typ, now        slow_cold, CI   slow_cold, now
=========================  ==============  ==============  ==============  ==============
supply power (mW)          89.938          89.938          68.8969         68.8969
trim codes                 7, 4            7, 4            8, 5            8, 5
states within half a step  32              32              32              32
transient phase RMS (deg)  0.437           0.381           1.609           1.619
AC phase RMS (deg)         0.281           0.281           0.702           0.702
settle_ns                  0.680 (p = 42)  0.535 (p = 24)  0.959 (p = 6)   0.959 (p = 16)
transient_ac_deg           1.223 (p = 40)  0.622 (p = 40)  58.783 (p = 8)  59.000 (p = 8)
transient time points      52026           37577           48895           37559
=========================  ==============  ==============  ==============  ==============

At typ the states that moved most are p = 10, 26, 42 and 58, whose settling
fell from 0.62 to 0.68 ns to 0.41 to 0.43 ns (p = 26 by 0.27 deg of phase
error and 0.75 deg against AC). The cut deck showed the same state at
0.625 ns with the old setting against 0.421 ns converged, so the old figures
of these states were numerical. Every gain error moved by at most 0.02 dB.
The mean transient-to-AC offset, which the bench removes, went from
-1.27 deg and -0.030 dB to -0.48 deg and +0.004 dB.
At slow_cold the states are still moving in their windows, as before, and
settle_ns stays at the end of the window. There the largest changes are
0.43 deg of phase error (p = 10), 0.23 ns of settling (p = 52) and 1.17 deg
against AC (p = 4). The settle and transient_ac rows stay missed at both
corners.

To compare the cost on equal terms, the CI run's transient deck and the new
one were run side by side on this machine (same netlist, typ, trim codes 7
and 4, ``rusage all`` added):

======  =======================  ========  ========  ==========  =====
deck    settings                 accepted  rejected  iterations  CPU s
======  =======================  ========  ========  ==========  =====
CI run  gear, 1.5 ps, trtol 1    52026     17369     206739      1203
now     trap, 1 ps, trtol 7      37577     53        113470      670
======  =======================  ========  ========  ==========  =====

The transient takes 45% fewer Newton iterations and 44% less CPU time. The
whole bench at typ took 15.8 minutes and 939 CPU seconds (``/usr/bin/time``,
with up to nine other simulations on the 8 cores), of which the trim took
1.7 minutes, the transient 12.7 and the AC 1.1. slow_cold took 16.6 minutes
and 987 CPU seconds. The bench was not run at slow_hot or fast_hot with the
new setting.

Operating points at the hot corners
-----------------------------------

In the four-corner clean-clone CI run the states bench took 56.7 minutes
at fast_hot against 21.1 at typ. The trials below ran in decks under
``build/`` that copy that run's states deck (extracted core, schematic
input buffer, driver and bias) cut to a few points, with ``rusage`` after
each point. ``set ngdebug`` in the control block makes ngspice print every
dynamic gmin step, which is how the failed steps were counted. Seconds are
the user time of one ngspice process on a shared machine.

Where the iterations go
   The first four points of the deck (s0_8 to s3_8) took 392, 300, 301 and
   306 iterations at typ (7.5 s), 622, 627, 622 and 623 at slow_hot
   (14.9 s), and 853, 2,325, 900 and 749 at fast_hot (21.2 s). A step that
   fails costs the full 50 iterations of ``itl2`` and cuts the step factor
   to its fourth root, so the next steps are small. In s1_8 typ took 28
   successful steps with one failure, slow_hot 34 with four, and fast_hot
   53 with 20.

   =====================  ==================================================
   gmin at the failure    what happened at fast_hot, s1_8
   =====================  ==================================================
   3.3e-3, 7.6e-3         first step: NaN on ``xbias.xcore.node_a`` from the
                          HBT model's temperature limiting, then one more
                          failure, and the factor is down to 1.07
   3.4e-4 to 3.0e-5       three failures while the macro turns on
   2.7e-7, 3.5e-10        two failures while it leaves the hot state below
   4.2e-14 to 5.7e-14     13 failures, the factor falls to 1.00005 and the
                          stepping stops ("Last gmin step failed"); the
                          final solve without gmin converges
   =====================  ==================================================

   We take the last group to be the sparse solver's pivot order, which is
   chosen at the first step and kept, because with ``pivrel=0.1`` the same
   point took 752 iterations and reached 1e-14, and with KLU it stalled at
   3.8e-9 instead (2,061 iterations). ``pivtol`` at 1e-15 or 1e-11 changed nothing. Only
   some points have this tail (4 of 12 points spread over the states). The
   first group is the one that every point at fast_hot and slow_hot pays.
   At typ the NaN on node_a also appears, but late (at 1.7e-7), where it
   costs one step.

The gmin path goes through a hot, high-current state
   The solution along the stepping was followed with ``rshunt`` set to 1/g
   in a copy of the deck, for g from 1e-2 to 1e-8. The bias mirror gate
   (``xbias.gate``) has no DC path of its own. Its only pull-up is the
   error amplifier's output, 5 uA a side, so once the stepping conductance
   draws more than that (g above about 3e-6) the gate falls, every PMOS
   copy runs fully on, and the blocks they feed run far above their
   current. Figures for s1_8:

   ======  ===========  ==========  ==========  ===========  ==========  ==========
   g (S)   gate (V),    vcc (mA),   cascode     gate (V),    vcc (mA),   cascode
           fast_hot     fast_hot    rise (K),   typ          typ         rise (K),
                                    fast_hot                             typ
   ======  ===========  ==========  ==========  ===========  ==========  ==========
   1e-5    0.912        183         78.3        0.827        148         67.8
   3e-6    1.176        185         92.1        1.093        148         76.9
   1e-6    1.466        166         73.0        1.186        145         76.3
   1e-7    1.793        56          19.7        1.596        48          18.9
   1e-8    1.837        45          16.3        1.645        37          14.8
   ======  ===========  ==========  ==========  ===========  ==========  ==========

   The driver's 1:50 tail then carries about 38 mA a side, and its cascode
   (xq3, xq4) sits 92 K above the 85 C ambient, about 177 C, beyond the
   125 C the kit's HBT model is stated for. At typ the same state is at
   about 104 C. The vcc current at high g includes the stepping
   conductances themselves (about 1.4 mA at 1e-6).

What moves the count
   Iterations of the four points at fast_hot in copies of the deck with
   one change each. The HBT temperature was moved with the kit's
   ``dtemp`` instance parameter (-58 K, so 27 C) and self-heating was
   switched off with ``selft=0``.

   ======================================================  =============================  ========
   copy                                                    iterations a point             seconds
   ======================================================  =============================  ========
   none                                                    853, 2,325, 900, 749           27.1
   bias HBTs at 27 C                                       503, 507, 505, 506             12.9
   every HBT at 27 C                                       504, 501, 501, 500             12.6
   core HBTs at 27 C                                       615, 615, 614, 614             12.6
   input-buffer HBTs at 27 C                               753, 753, 753, 752             15.9
   driver HBTs at 27 C                                     853, 854, 854, 862             20.6
   no self-heating in the bias                             512, 403, 513, 514             11.8
   no self-heating in the bias, buffer and driver          500, 499, 497, 497             11.8
   mirror gate held at its solution through 1 kohm         617, 727, 727, 718             12.1
   1 nH base inductor removed                              852, 853, 853, 861             14.4
   driver reference flat, as before                        747, 748, 748, 973             20.5
   input-buffer reference 100 uA, as before                506, 734, 734, 734             12.1
   nodesets of the 15 bias nets                            512, 395, 512, 512             13.0
   nodesets of 81 bias, buffer and driver nets             853, 2,327, 853, 748           33.2
   ======================================================  =============================  ========

   The "none" row is the deck of the previous entry, run again two at a
   time with the others (27.1 s against 21.2 s), so the seconds compare
   within this table only. With the gate held, typ took 268, 262, 261 and
   158. No one of the three changes for the gain at slow_hot holds the
   stepping back alone; each moves which steps fail. What every corner
   shares is the hot state above, and what the hot corners add is the bias
   core at 85 C failing the first step. Held copies and cooled devices
   change the circuit, so only the nodesets can be kept.

Simulator settings at fast_hot
   These act on every bench through the ``[spice]`` options of the macro's
   configuration, which was not changed. Four points at fast_hot:

   ======================================  ===============================  ========
   setting                                 iterations a point               seconds
   ======================================  ===============================  ========
   ``itl2=100``                            621, 615, 616, 618               14.5
   ``itl2=200``                            1,021, 1,015, 1,016, 1,018       22.8
   ``pivrel=1e-2``                         853, 854, 854, 749               19.3
   ``pivrel=0.1``                          751, 752, 752, 869               19.0
   ``pivrel=0.1`` and the bias nodesets    510, 394, 510, 511               13.3
   ``gmin=1e-13`` (s1_8 only)              850                              7.1
   ======================================  ===============================  ========

   ``itl2=100`` had changed nothing at typ on an earlier circuit (Operating
   points of the macro benches, above), and at fast_hot it halves the
   count, because the failed steps there would converge in 51 to 100
   iterations. It was not run at typ or slow_hot on this circuit, nor on
   any other bench. ``pivrel=0.1`` gave 391, 299, 300 and 305 at typ.

Nodesets of the bias nets
   The states bench now runs one operating point of its first state
   (s0_8) with the deck it is about to use, and adds a ``.nodeset`` of
   every bias net at that solution (15 nets: node_a, node_b, the mirror
   gate, the amplifier and the Vbe/R loop) to the deck of its 512 points.
   ngspice holds nodesets only through the first gmin step, so the solution
   of each point does not move, but that step starts with the bias
   running and the mirror gate at 1.84 V instead of 0 V. At fast_hot the
   first-step failures go, and the NaN on node_a comes later (at 4e-5),
   where the steps are already small. The bias does not depend on the
   control word, so one probe serves every state. The trim's 45 points at
   27 C and the other benches that share the point runner are unchanged.

   Over 12 points spread over the states (every 43rd in the deck's order):

   ==========  ====================  ==================  ===========================
   corner      mean iterations,      seconds, before /   largest change of an output
               before / after        after               (relative)
   ==========  ====================  ==================  ===========================
   fast_hot    1,243 / 539           78.8 / 38.0         1.8e-8
   typ         328 / 328             25.3 / 25.5
   slow_hot    631 / 637             41.0 / 47.0
   ==========  ====================  ==================  ===========================

   At slow_hot the first step still fails with the nodesets, and three
   more steps fail entering and leaving the hot state (3.0e-5, 9.7e-6 and
   1.4e-7). Adding the four bias outputs (``ib_*``) to the nodesets gave
   624 iterations a point there. Slow_hot stays near twice typ.

Results
   Each ``/usr/bin/time signoff sim signoff/vilvec.toml states --corner
   CORNER --samples 0 --out build/signoff/NAME`` with the nodesets,
   extracted core, one core each, two runs side by side on a machine shared
   with other simulations. The CI run took 56.7, 21.1, 37.5 and 38.3 wall
   minutes at these corners on a more heavily loaded machine.

   ==========  ===========================  ====================  ==============================
   corner      every printed figure         wall / CPU minutes    outputs against the CI run
               against the CI run's                               (largest relative change)
   ==========  ===========================  ====================  ==============================
   fast_hot    identical                    29.9 / 29.4           2.3e-8
   typ         identical                    20.7 / 20.2           2.8e-8
   slow_hot    identical                    31.6 / 31.2           1.8e-8
   slow_cold   identical                    33.5 / 33.1           1.4e-8
   ==========  ===========================  ====================  ==============================

   At fast_hot these are icc 44.1844 mA, trim codes 8 and 4, raw quadrature
   0.638 deg, raw I/Q gain -0.001 dB, null at trim -48.68 dB, gain trim
   -1.464 / +1.299 dB, phase trim -11.418 / +11.031 deg, largest and least
   phase trim steps 1.620 and 1.375 deg, gain coupling 0.423 dB, phase RMS
   0.5637 deg, gain RMS 0.1070 dB, quadrature 0.5927 deg, full-scale gain
   13.1677 dB and 64-state phase RMS 0.5523 deg. The CI run's CPU time
   was not recorded, and the bench without the nodesets was not rerun
   whole in this round. The 12-point copy above puts it at about twice the
   time with them. Every point took its operating point from gmin
   stepping, with no transient fallback and no retry. At slow_hot and
   slow_cold, where the 12-point copies showed no gain, the runs only show
   that nothing moved.

Not run
   The mismatch samples of the states bench (at typ, where the nodesets
   gave no gain), the whole bench without the nodesets on this machine,
   and the bench with ``itl2=100``. The hot state on the gmin path remains
   at every corner. A mirror gate that the stepping cannot pull down (a
   stronger amplifier output, or a diode-connected master) would remove
   it, as the held-gate copy shows, but it changes the bias loop and was
   not tried.

Production trim with the gain trim's turn
-----------------------------------------

Each gain trim code turns Q by 0.3 to 0.8 deg as well as scaling it (the
model bench's transistor points at slow_hot: -1.71 deg at code 0, +0.33
at code 5, +0.66 at code 7, against code 4). The states bench's gain trim
table now carries that turn, taken from the same q_pos points as its gain,
and ``trim.solve`` picks the two codes together.

Trimming each code on its own quantity in turn, with what the other adds,
was tried first. On the model bench's points at slow_cold it cycles between
codes 8 / 5 (1.08 deg and +0.11 dB left) and 7 / 4 (-1.20 deg and
-0.22 dB), because a gain trim code turns Q by about half a phase trim
step. The solver now takes the pair that spends the least of the two rows
an I/Q error feeds. Its quadrature error counts against the 2 deg limit,
and the Q vector's error e counts as the phase RMS it gives over the
states, ``|e| / (2 sqrt 2)``, against the 4 deg limit. The same error gives
the same figure in gain RMS, whose limit is looser.

The weighting was chosen from the trim over 300 parts on the model
(``make model`` records step, seed 1, spread of the five typ samples of the
clean-clone run at commit "Polyphase trim bench: 400 uA input-buffer
reference; start-up bench time-out 10 minutes"). Each figure is the worst
part, model fitted on the extracted core.

========================================  ===============  ===============
solver                                    typ              slow_cold
========================================  ===============  ===============
turn left out, codes one after another    0.74 / 1.59      0.97 / **2.70**
least Q vector error                      0.69 / 1.43      0.75 / 1.61
least share of the two rows (kept)        1.35 / 0.64      1.55 / 0.72
========================================  ===============  ===============

Each cell is phase RMS / quadrature in degrees. The first row is the
solver as it was, which leaves parts over the quadrature limit at
slow_cold. The least vector error gives the best phase RMS but leaves
80% of the quadrature limit, the row with the least margin on the
transistors (1.31 deg at slow_hot in the clean-clone run). The kept rule
leaves under 40% of both limits. With it, ``signoff sim signoff/vilvec.toml
trim --corner slow_cold`` (the same at slow_hot, both taken at 27 C and
2.5 V) picks codes 8 / 4 in place of 8 / 5, leaving 0.18 deg and
-0.39 dB, where the old codes left about 0.6 deg that the solver did not
see.

The trim over parts of ``make model`` at commit "Production trim: the pair
of codes that spends least of the quadrature and phase RMS rows" (four
model bench runs, 26 CPU minutes with the records, 300 parts a corner):

=====================================  =======  =========  ========  ========
300 parts, after trim, worst / p99     typ      slow_cold  slow_hot  fast_hot
=====================================  =======  =========  ========  ========
in trim range                          300      300        299       300
phase RMS (deg)                        1.35     1.55       1.39      1.31
                                       / 1.25   / 1.40     / 1.30    / 1.30
gain RMS (dB)                          0.209    0.238      0.220     0.202
                                       / 0.195  / 0.216    / 0.207   / 0.200
quadrature (deg)                       0.64     0.72       0.72      0.79
                                       / 0.59   / 0.64     / 0.66    / 0.74
=====================================  =======  =========  ========  ========

The model bench's own trim at each corner, taken at the corner's
conditions, gives 7 / 4, 7 / 5, 7 / 5 and 8 / 4, and its agreement rows
are 0.625, 1.062, 1.063 and 0.744 deg and 0.135, 0.161, 0.138 and
0.141 dB (typ, slow_cold, slow_hot, fast_hot).
