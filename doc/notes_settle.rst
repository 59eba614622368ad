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
   deg state (bit 6 of Q rising) the gate line fell 28 mV and the state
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
   before break, and the gate line moved by 0.7 mV at most. The NAND waits
   for the other gate, though, and bit 6 switched 0.3 ns after its pin, so
   the worst settling grew to 0.59 ns at typ (short run). It was dropped
   for the three-stage driver.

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
