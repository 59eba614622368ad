Driver, input buffer and compression bench
==========================================

Each entry is a design failure or attempt met while closing output
compression and the Vce bound. Every figure is from a schematic transient of
the ``compression`` bench, run as
``signoff sim signoff/vilvec.toml compression --corner CORNER --at vdd=V``,
and the supply and temperature are named with it. The bench takes the worst
of 24.00, 24.125 and 24.25 GHz.

Compression bench
-----------------

Bench could not say which stage compressed
   The bench printed only the output P1dB, so the fix for slow_cold could go
   to the wrong stage. It now also takes the fundamental at the input-buffer
   output (``buf``), at the summing node (``sum``) and at the output, and
   prints the compression of each stage alone at the 1 dB point (the three
   add up to 1 dB). It names the stage with the most, and prints the least
   collector current of each input follower and its sink over the measured
   periods, interpolated to the 1 dB point. For the worst npn13G2 at the top
   level it splits Vce into DC, fundamental and second harmonic (one-bin
   DFT over whole periods) and prints the margin to 1.5 V.

Nine CPU minutes a run
   Ten levels of 24 periods at each frequency, each a transient that started
   from its own operating point, took 6.9 CPU minutes a run at slow_cold
   (13.7 CPU minutes for the pair of runs at 2.375 and 2.625 V). The bench
   now runs one transient a frequency whose source steps through seven
   levels (-30 dBm, then -15 to -5 dBm in 2 dB steps), 4 periods to settle
   and 8 measured at each. The output amplitude settles within 0.03 dB after
   4 periods in the old waveforms. The 2 dB steps read P1dB within 0.2 dB on
   limiters of known P1dB (the tests), where 3 dB steps erred by up to
   0.4 dB. A run now takes 1.9 to 3.0 CPU minutes (table below). The top
   level stays at -5 dBm, and the Vce row takes its maximum over the whole
   top level, with the step from -7 dBm.

   ========================  ===========
   run                       CPU minutes
   ========================  ===========
   slow_cold, 2.375 V        1.9 to 2.5
   fast_hot, 2.625 V         2.0 to 3.0
   ff, -40 C, 2.625 V        2.8
   ========================  ===========

Input buffer
------------

Input followers compressed first at slow_cold
   With the first circuit, slow_cold (2.375 V) gave -6.43 dBm. At the 1 dB
   point the input buffer held 0.67 dB of the compression, the core 0.25 dB
   and the driver 0.08 dB. The PTAT sinks carried 2.25 mA at -40 C and the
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

   The sinks now have 4.5 ohm of degeneration with the plain reference
   diode and a 75 ohm collector resistor. They carry 4.37 mA at -40 C and
   9.3 mA at fast_hot (the sinks are a beta-dependent copy of the PTAT
   reference). The doubled follower current also lowered the VGA input
   level by 28 mV at slow_cold, so the tap resistor went from 740 to
   480 ohm.

Driver
------

Vce over 1.5 V at fast_hot and more at ff and -40 C
   The first circuit at fast_hot and 2.625 V gave 1.517 V on the cascode
   (xq4): 0.891 V DC, 0.590 V fundamental and 0.039 V second harmonic. At ff
   and -40 C (2.625 V) it gave 1.740 V: 0.980 V DC, 0.713 V fundamental and
   0.052 V second harmonic. There the tail carried 12.1 mA (6.0 mA a side
   at the operating point, against 10 mA), and the collector saw about
   125 ohm at 24 GHz (0.80 V of fundamental on 6.3 mA), since the match's
   series capacitor is at its low corner. At the top level the cascode's
   Vce already swung down to 0.35 V, so its base-collector junction clamps
   the negative half, and the peak Vce is about that floor plus the
   peak-to-peak swing, whatever the cascode base level.

   Attempt 1 put the cascode base on vcc (0.1 V higher). At fast_hot and
   2.625 V the DC fell to 0.785 V, but the second harmonic rose to 0.118 V
   and the fundamental to 0.633 V, so Vce stayed at 1.527 V.

   Attempt 2 took 1 ohm out of the driver degeneration for gain (see the
   next entry). With more drive at the top level Vce rose to 1.562 V at
   fast_hot (0.785 V DC, 0.651 V fundamental, 0.133 V second harmonic).

   Attempt 3 added 20 fF from each collector to ground and cut the feed
   inductors to 440 pH, to lower the common-mode impedance at 48 GHz.

Output P1dB at slow_cold after the input buffer fix
   With the followers fixed the core (polyphase network and VGAs) compresses
   first at slow_cold. Its own gain is -4.6 dB from the buffer output to the
   summing node, so it sees a large input. Moving gain into the driver helps
   here: with the cascode base on vcc and 6 ohm sinks slow_cold gave
   -3.75 dBm (inbuf 0.27 dB, core 0.57 dB, driver 0.15 dB), and with 0.9 ohm
   of degeneration in place of 1.9 ohm and 4.5 ohm sinks it gave -3.17 dBm
   (inbuf 0.22 dB, core 0.59 dB, driver 0.19 dB). The same gain raises the
   drive at the top level and with it Vce, so the two rows pull against each
   other in the driver.
