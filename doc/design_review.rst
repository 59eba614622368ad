Design review
=============

The plan was reviewed before design work, with only the specification and
the plan as input. Each finding is a concrete case, worked by hand against
the PDK's device models, that the plan fails. The plan was fixed before any
circuit was drawn. Two rows came from a second review of the plan and were
taken up while the first circuit was built. The rows after them come from a
review of the first circuit at its corners and of the plan for the drawn
core; the first three of those were found in the circuit's own runs.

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
   * - A state still moves after its word changes. When DAC bits toggle, the
       Q DAC gate line is kicked by 13 mV and creeps back over nanoseconds
       (about 9 pF through the reference diode's 1/gm), the bit 5 switch
       drive crosses 0.4 ns after the clock, and the quad bases swing 30 mV.
       The transient phase RMS is 1.07 deg against 0.57 deg in AC, and one
       state fails at slow_cold.
     - serious
     - A decoupled gate line, switch drivers sized for their load, switch
       pairs that never both turn off, and a stiffer quad base. The function
       bench measures settling against the AC of the same states.
     - ``function`` (states_ok, settle_ns, transient_ac_deg at every corner)
   * - The production trim took its trim tables from sweeps of the mismatched
       part itself, 45 states where production has five.
     - moderate
     - A part is measured on its five states, and its trim tables come from
       the nominal circuit at the part's process corner, 27 C and 2.5 V.
     - ``states`` on the mismatch samples
   * - The startup and bias_loop benches loaded the bias outputs with diode-
       connected npn13G2, not with the VGA's reference and its gate line or
       the driver's tail mirror.
     - moderate
     - Both benches load every output with the real input buffer, core at
       full scale and driver.
     - ``startup``, ``bias_loop``
   * - CI took 126 CPU minutes before the extracted core, the layout checks,
       the model and four faults. Each of 512 AC points a corner restarts its
       operating point from zero with gmin stepping.
     - serious
     - Each operating point skips the plain Newton attempt that always failed
       and steps gmin in smaller factors (40% less a point); the compression
       sweep keeps to the levels its rows need; the two configurations run
       side by side.
     - CI time per bench in the README
   * - op1db at slow_cold is set by the input followers, whose PTAT sinks
       fall to about 2.3 mA at -40 C, not by the driver.
     - serious
     - The compression bench names the first stage to compress and the least
       current of each follower and sink. The input buffer's reference is
       temperature-flat and its sinks run near 6.3 mA. Once the core was
       extracted the VGA compressed first, and its reference went from 100
       to 120 uA.
     - ``compression`` (op1db at every corner)
   * - vce_max at fast_hot is 1.72 V, of which the tail's rise explains
       only about 1.38 V, and at ff and -40 C the Vbe is highest.
     - serious
     - The compression bench splits the largest collector waveform of every
       block into DC, fundamental and second harmonic. The driver has a
       low-pass match whose series inductor sets the transformation and a
       48 GHz common-mode trap on its collectors, which took the second
       harmonic from 0.13 to 0.03 V. The ff crossing at -40 C is run.
     - ``compression`` at 2.625 V, crossed corners in the design notes
   * - cap_cmim has no bottom-plate model, so each polyphase output gains
       about 5 fF of MIM plate and 6 to 15 fF of base line once drawn,
       against 6 fF estimated. The phase trim reach falls about 0.8% per fF
       and already failed at slow_cold.
     - serious
     - 12 fF a polyphase output and 25 fF a summing node in the schematic, a
       trim bank 22% larger (-11.0 deg at slow_cold), and an own row on the
       extracted loads.
     - ``states`` (phase_trim_low, phase_trim_high), extracted-load row
   * - With core as a leaf cell, its schematic needs the polyphase and vga
       subcircuits, a kind analog row whose bench holds a cell without layout
       fails, and macro benches that include core.sp themselves would walk
       the schematic core for Vce.
     - serious
     - The core's schematic lists its three files, core_states holds only the
       core, the macro benches stop including core.sp, and the Vce walker
       fails on a short npn13G2 count.
     - ``signoff run`` on both configurations
   * - The bias did not hold its currents under the PDK's mismatch: over 20
       samples the supply current spanned 19.5 to 35.3 mA against 26.2 mA.
       The 0.6 V resistor level shifts in the amplifier's sensing path and
       undegenerated single HBTs set it, and every mismatch row is a ratio,
       so none saw it.
     - serious
     - A pure PTAT core of eight devices a side with PMOS follower level
       shifts that carry no core current, PMOS copies for every output, and a
       separate Vbe/R generator for the flat outputs. Each output stays
       within 7.6% over 20 samples and the supply current within 25.8 to 27.8
       mA.
     - ``null`` (bias_mismatch, 20 samples)

Runs of the landed circuit at conditions CI did not hold
--------------------------------------------------------

The circuit as landed with three corners was run again at conditions and
sample counts outside CI, and the results were read as a designer would.
These five findings came from those runs. Each is now covered by a run in
CI, except the bias spread, which is noted and not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, 85 C and 2.375 V with wcs passives and HBT the full-scale gain
       on the extracted core was 1.30 dB against 3 dB, where slow_cold gave
       5.17 dB. No corner was slow and hot. The flat driver tail loses gm as
       I / Vt, the input followers' sinks fell from 6.3 to 3.9 mA at hot,
       and the driver's input capacitance loaded the 90 ohm summing node.
     - serious
     - A fourth corner, slow_hot, for every row. The driver's bases are
       tuned by a 1 nH differential inductor, the driver reference rises
       slightly with temperature, and the input-buffer sinks copy a 400 uA
       reference through degeneration. The four-corner CI run gives 6.34 dB
       at slow_hot.
     - every row at slow_hot, ``states`` (gain_fs)
   * - The phase trim's steps were uneven on the extracted core: 2.68 deg
       from code 7 to code 8 at typ against 1.17 to 2.10 deg for the
       others, so trim could leave 1.34 deg of quadrature at mid-range and
       the nominal part ended at 1.53 deg. The trim also moved the I/Q
       gain by up to 1.05 dB at code 0.
     - serious
     - The bank's MIMs and switches sized on the extracted core. The
       largest step is 1.60 to 1.67 deg at the four corners and the gain
       moves by at most 0.78 dB (ss, code 0, trim bench). In the four-corner
       CI run the largest step is 1.67 deg and the quadrature after trim is
       0.44 deg at typ and 1.31 deg at worst (slow_hot).
     - ``states`` (phase_trim_step, quadrature, quadrature_mismatch)
   * - At ff, -40 C and 2.625 V the driver cascode reached 1.486 V against
       1.5 V, where the row at fast_hot saw 1.42 V. Vbe is highest at cold
       and no locked condition was fast and cold.
     - moderate
     - The Vce row runs at 2.625 V at both -40 C and 85 C at every corner,
       and the gain at slow_hot was raised with that margin in view (1.472
       V at ff and -40 C in the four-corner CI run).
     - ``compression`` at 2.625 V, -40 C and 85 C
   * - Over 100 mismatch samples at typ one sample put a VGA reference 11.3%
       from its nominal value against our 10% row, which holds over CI's 20
       samples. The PTAT outputs spread about 3.5% (sigma) against 1.4% for
       the flat ones.
     - moderate
     - Not fixed yet. Our own 100-sample run and the cause are in the design
       notes (Bias, PTAT outputs spread more than the flat ones).
     - ``null`` (bias_mismatch, 20 samples)
   * - ``make typ`` ran its six benches one after another for 35 minutes and
       exited with status 2, because ``signoff sim`` returns non-zero when a
       row misses.
     - moderate
     - The benches run side by side, signoff's table of figures against
       limits is printed with every miss marked, and the target fails only
       when a bench could not run or printed no figure.
     - ``make typ`` on a clean clone, timed in the README

The model, the decoder flow and the datasheet
---------------------------------------------

The plan's sections on the model, the decoder's flow and the datasheet
were reviewed before they were built, with the circuit as landed, its
configurations and benches, the sign-off manual and the kit's flow.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A driver model whose envelope is sqrt(y^2 + y90^2) has 0/0 in its
       first Newton matrix at zero signal, the operating point of every AC
       run, so no model operating point converges.
     - serious
     - The compression laws of the input buffer and the driver are written
       in the squared envelope, with the power taken by multiplication.
     - module tests (gain and angle at zero input, compression law of the
       squared envelope), ``model`` at every corner
   * - ``set_timing_derate -early 0.95 -late 1.05`` stops the installed
       OpenSTA with STA-0110, so no slack report is written.
     - serious
     - Two commands for each Liberty corner.
     - ``decoder_flow``
   * - A decoder comparison made inclusive changes no output, so a fault of
       that kind is never caught.
     - serious
     - The decoder fault makes the Q phase offset of 16 into 48.
     - faults (decoder_bench)
   * - The model bench as first listed needs about 172 macro AC points a
       corner, and the model fault's reruns form a phase of their own.
     - serious
     - Parameters from i_pos and q_pos less the null at each trim code,
       which are also the trim's tables (62 AC points and one transient a
       corner).
     - CI time per bench and per phase in the README
   * - The planted model fault would be shared by parameters taken from
       i_pos less i_neg, and an out-of-range trim that stops the bench is
       no catch.
     - moderate
     - Parameters from the positive states less the null, and the
       agreement printed even when the trim is out of range.
     - faults (model_agreement)
   * - The model's compression sat in the driver alone, while at slow_cold
       the input followers compress first.
     - moderate
     - The input buffer's module compresses too, and each block's AM-AM and
       AM-PM are taken at the levels it sees in the macro.
     - ``model``, ``make model`` records
   * - The OSDI files were built by no target on CI's path, and a run
       folder's ``.spiceinit`` is not read under signoff.
     - moderate
     - ``make osdi``, which ``make test`` depends on, and ``[spice] osdi``.
     - CI on a clean clone
   * - The gate-level check was planned on the synthesised netlist, while
       the routed one has been resized, buffered and repaired for hold.
     - moderate
     - The routed ``6_final.v`` is simulated against the reference model.
     - ``decoder_flow`` (gate_failures)
   * - The datasheet had no per-state data, ``signoff run`` has no
       ``--schematic``, and ``make layout`` leaves a PARTIAL core report.
     - moderate
     - The states bench writes every state to a CSV with retries merged,
       ``make schematic-runs`` runs ``signoff sim --schematic`` into its
       own folder, and the generator refuses a PARTIAL report.
     - ``make datasheet`` on a clean clone
   * - Found in runs outside CI after landing: the datasheet did not say
       the RF input needs AC coupling, nor bound the drive (past -1 dBm
       input sinks exceed 1.5 V Vce).
     - serious
     - Pin table and operating conditions state both.
     - none

Production trim and CI time
---------------------------

These findings came from the model's trim over parts and from timing the
benches that set CI's length. The figures of each are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Each gain trim code also turns Q by 0.3 to 0.8 deg, and the gain trim
       table carried no phase, so the trim left quadrature it did not see.
       On 300 parts of the model at slow_cold the worst part kept 2.70 deg
       against the 2 deg limit.
     - serious
     - The gain trim table carries the turn and both codes are chosen
       together, as the pair that spends the least of the quadrature and
       phase RMS limits (at most 0.79 deg and 1.55 deg on 300 parts at
       every corner).
     - ``states`` (quadrature, quadrature_mismatch), trim tests, ``make
       model`` records
   * - Choosing each trim code in turn with what the other adds can cycle
       between two pairs (8 / 5 and 7 / 4 on the model bench's points at
       slow_cold).
     - moderate
     - The pair is chosen in one search over all codes.
     - trim tests
   * - ngspice sets trtol to 1 whenever a deck holds XSPICE devices, so the
       function transient took about 60 points a carrier period and was
       still 0.2 deg and 0.2 ns from a converged run.
     - moderate
     - ``set xtrtol=7``, trapezoidal integration and a 1 ps step limit in
       the function deck, within 0.04 deg and 0.02 ns of a 0.25 ps run.
     - ``function`` at every corner
   * - On the gmin path at the hot corners the bias mirror gate falls, every
       copy turns on and the driver cascode passes 177 C, beyond the HBT
       model's range, so gmin steps fail and shrink. The states bench took
       1,243 Newton iterations a point at fast_hot against 328 at typ.
     - moderate
     - The states bench sets nodesets of the bias nets from one operating
       point, which halved the iterations at fast_hot with the same figures
       to the printed digit at all four corners. The bias itself is not
       changed.
     - ``states`` at every corner, CI time in the README
