Design review
=============

The plan was reviewed before design work, with only the specification and
the plan as input. Each finding is a concrete case, worked by hand against
the PDK's device models, that the plan fails. The plan was fixed before any
circuit was drawn. The last two rows came from a second review of the plan
and were taken up while the first circuit was built.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The two half-size dummy pairs of a VGA shared one tail. With the
       PDK's 10% per-device HBT area spread the split between them follows
       the RF input, so each VGA leaks about -26 dB of full scale and the
       same leak is an offset of several LSB in every state.
     - serious
     - Every dummy pair has its own tail, and each bit's dummy side is two
       half-weight sources. A tied pair on its own tail carries no RF
       whatever its mismatch.
     - ``null`` (residual, 20 samples), ``states`` (phase_rms_mismatch,
       5 samples)
   * - The signal pair's gain compresses at high codes (emitter resistance,
       1/gm, high injection), so the plain rounded words land up to 5 deg
       off, and trim cannot see an error that repeats every 90 deg.
     - serious
     - The decoder's ROM inverts the VGA gain curve simulated at typical.
       Crossed always-off devices cancel the off pair's feedthrough, and a
       zero word has sign 0.
     - ``vga_code`` (the curve), ``decoder`` (ROM against the reference
       model), ``states`` (phase_rms, gain_rms at every corner)
   * - A mirrored PTAT driver tail falls to about 7 mA at slow_cold, which
       costs about 3 dB of output compression.
     - serious
     - The driver takes a temperature-flat 10 mA (PTAT plus Vbe/R), and the
       gain ahead of the driver is raised so the VGA is not the first to
       compress.
     - ``compression`` (op1db at every corner, vce_max at 2.625 V)
   * - An emitter-follower level shift ahead of the driver left about
       0.1 V for its tail at slow_cold.
     - serious
     - The driver pair is AC-coupled with cap_cmim and biased from a
       vcc-referred replica 0.2 V above its collectors.
     - ``compression`` and ``function`` at slow_cold; ``compression``
       prints the tail-node voltage
   * - A switched shunt capacitor at a polyphase output moves that pair's
       gain by about 0.26 dB per degree, beyond the gain trim's range.
     - serious
     - The phase trim switches capacitance in the series-C arms of the last
       stage. The trim solver applies the gain of the chosen phase code
       before it picks the gain code.
     - ``polyphase_trim``, ``states`` (quadrature, gain_rms),
       ``tests/test_trim.py``
   * - Some HBTs carried exactly zero current in the trim and null states,
       where the self-heating model stalls at -40 C.
     - moderate
     - About 0.2% of each tail trickles in every signal pair and dummy.
       Every bench prints a device current.
     - ``states`` and ``null`` at slow_cold, ``startup``
   * - The function bench ran with reset trims, so a corner with more than
       5.6 deg of raw quadrature error fails it at two states.
     - moderate
     - The function bench runs the production trim first, on the same
       circuit text and seed.
     - ``function`` at every corner
   * - The states bench was under-counted (517 points, not 260), and a
       200 MHz function bench would take 160 ns a corner.
     - moderate
     - Mismatch samples skip the odd phase codes, and the function bench
       clocks the zero-delay decoder at 1 GHz. Each bench sets its
       ``minutes``.
     - CI time, recorded in the README
   * - The start-up row passes when the bias never starts, because a dead
       core also sits at its own final value.
     - serious
     - The startup bench compares every final current with its intended
       value and reports a large settling time when one is off by more
       than 5%.
     - ``startup`` (settle_us, bias_start_ok)
   * - Scaling the DAC reference by 1.2 dB gives only about 0.6 to 0.8 dB
       of gain at full scale, because the gain compresses there.
     - moderate
     - The gain trim steps are sized by simulated full-scale gain, with the
       I path held at code 4. The states bench prints the reach of the gain
       trim at each corner and our own rows hold it to +-1.2 dB.
     - ``states`` (gtrim_low_db, gtrim_high_db), ``vga_code``
