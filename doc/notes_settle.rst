Settling notes
==============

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
------------------------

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
-------------------------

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
-------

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
---------------

Each block's shortest bench was run once at four crossed corners, outside
CI, from a scratch configuration that includes ``signoff/vilvec.toml`` and
adds the corners below, with
``signoff sim CONFIG BENCH --corner CORNER --samples 0``. HBTs count as
transistors here, so the slow corners take the slow HBT and the fast
corners the fast one.

==========  =======  =====  ======  ========  ========  ========  ========
corner      MOS      T (C)  vdd     vdd_dig   rppd      cmim      HBT
==========  =======  =====  ======  ========  ========  ========  ========
ss_hot      ss       85     2.375   1.08      wcs       wcs       wcs
ff_cold     ff       -40    2.625   1.32      bcs       bcs       bcs
ss_bcs      ss       -40    2.375   1.08      bcs       bcs       wcs
ff_wcs      ff       85     2.625   1.32      wcs       wcs       bcs
==========  =======  =====  ======  ========  ========  ========  ========

The polyphase_trim bench cannot find its polyphase subcircuit now that the
core is the library cell, so a copy of it that includes the polyphase and
VGA schematics was run.

======================================  ========  ========  ========  ========
figure                                  ss_hot    ff_cold   ss_bcs    ff_wcs
======================================  ========  ========  ========  ========
bias_loop phase margin (deg)            88.4      87.6      88.2      87.9
bias_loop VGA reference (uA)            108.5     86.4      86.5      108.6
startup settling (us)                   1.62      0.67      fails     1.12
startup reached (flag)                  1         1         fails     1
polyphase trim low / high (deg)         -10.85    -13.16    -12.06    -11.59
                                        / 12.07   / 12.88   / 11.80   / 12.94
polyphase raw quadrature (deg)          0.18      -0.60     -0.64     -0.11
vga_code full-scale gain (dB)           7.54      9.45      6.36      10.19
vga_code phase span, codes 16-127       2.67      1.34      1.32      2.29
(deg)
vga_code gain trim low / high (dB)      -1.62     -1.76     -2.19     -1.58
                                        / 1.37    / 1.57    / 1.70    / 1.46
vga_code null (dB)                      -50.9     -52.7     -52.2     -52.0
driver_ac gain (dB)                     12.30     16.59     14.42     14.02
driver_ac largest Vce (V)               1.31      1.57      1.53      1.34
driver_ac output P1dB (dBm)             2.02      3.06      3.09      1.96
null residual (dB)                      -48.3     -49.4     -48.8     -49.3
null supply current (mA)                24.5      29.8      27.0      27.4
======================================  ========  ========  ========  ========

Two things do not hold. The startup bench finds no operating point at
ss_bcs ("Transient op failed, timestep too small"), and it fails the same
way at slow_cold with the VGA as it was before these changes, so the cause
lies in the bench or the bias at ss and -40 C, not in the VGA. The
driver_ac bench shows 1.57 V collector-emitter at ff_cold and 1.53 V at
ss_bcs, above the specification's 1.5 V. That bench drives the driver 6
and 3.5 dB into compression, further than the compression row's sweep, so
it is a warning for the vce_max row at ff and -40 C rather than a
measurement of it. Every other figure stays inside its row or its
corner's range.
