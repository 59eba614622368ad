Driver, input buffer and compression bench
==========================================

Each entry is a design failure or attempt met while closing output
compression and the Vce bound. Every figure is from a schematic transient of
the ``compression`` bench, run as
``signoff sim signoff/vilvec.toml compression --corner CORNER [--at ...]``,
with the supply and temperature named beside it. The bench takes the worst
of 24.00, 24.125 and 24.25 GHz. Figures before the entry "Bias with a flat
input-buffer current" come from the earlier PTAT bias.

Compression bench
-----------------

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
------------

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
------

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
-------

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
