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

