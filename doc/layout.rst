Drawn core
==========

The core (polyphase network, both VGAs with their DACs and switch drivers,
and the summing load) is drawn by ``layout/core.py``. The script places the
kit's PCells and draws every wire by coordinates, checks its own wires for
shorts between nets, and writes ``build/layout/core.gds`` and the picture
``doc/core_layout.png``. Every device size sits in the table at the top of
the script, so a change of the schematic is a change of that table.

.. image:: core_layout.png

Floorplan
---------

The core is one cell, symmetric about the vertical axis. vga_q is drawn once
and vga_i is its mirror image. From top to bottom:

=====================  ====================================================
region                 contents
=====================  ====================================================
top edge               vcc rail on TopMetal1, outp and outn pins on Metal4
axis, top              summing load, outn resistor under the outp resistor
each VGA, top          HBT row in a ptap ring, with the output tracks above
                       and the base and tail tracks below it
each VGA               switch row: trickle tails, crossed-pair cascode,
                       14 steering switch pairs, quad base resistors and
                       base switches, then the switch drivers in two rows at
                       the outer edge under the quad base MIM
each VGA               DAC array in a ptap ring with the reference trims as
                       a row in its middle and the gate-line MIM over it,
                       the gain-trim drivers under it
axis                   polyphase network: one quarter for each arm (ip, in,
                       qn, qp from the left), the first stage and the phase
                       trim drivers in the middle
bottom edge            vss rail on TopMetal1, vdd_dig rail on Metal5, and
                       every control pin, iref_i, iref_q, inp and inn on
                       Metal4
=====================  ====================================================

Within each block the devices sit in rows. Every terminal reaches a Metal3
track of its net in the channel above or below the row by a Metal2 stub
(the base and output lines are on Metal5, and the quad collectors reach
the output lines on Metal4), and channels are joined on
Metal4. Where a channel would be reached from
both sides by different nets at one place, the row gets its own channel
(the switch row's channel under the base and tail tracks, and the second
track of each shared net in the polyphase channel).

The bounding box is 455 um by 205 um, 93,450 um2 (``core.area_um2`` from
``signoff run signoff/core.toml --only drc,lvs,pex``). That is wider and
lower than the 300 um by 250 um of the plan. One VGA is 157 um wide (the
HBT row alone is 125 um, the DAC array 120 um, and the supply and control
lines along the outer edge 20 um, with the sign and magnitude pins 2 um
apart), and the polyphase network needs 136 um between the VGAs for its
four arms side by side. The core was 428 um by 192 um before the control
lines were spaced (see below).

Matching
--------

HBT row
   From the inner side: crossed and signal pairs (n1 s1 s2 n2), the quad
   (q1 q4 q3 q2) and the dummy pairs (da1 db1 db2 da2). In each group of four
   both pairs are centred on the group. The four input devices sit next to
   the polyphase network. The base lines of vga_i and vga_q are mirror
   images, so they have one length.

DAC array
   The sources are 7 rows of 41 units, each row one multi-finger PCell of
   1.4 um by 1 um fingers, two fingers to a unit around one drain. Units
   mirrored through the array centre form pairs. Each bit puts its a-source
   on one unit of a pair and its b-source on the other, so every bit is
   centred on the array. The reference diode takes the centre unit and the
   four nearest it, and the two units left over are tied-off dummies in
   opposite corners. The rest of the upper half is dealt to the bits and
   the quad base shift source (26 units) in proportion to their weight,
   which interleaves them (bit 6 every other unit, bit 0 once in each
   half). Each row ends in a dummy finger with its gate on vss,
   and has its own substrate strip under the sources. The reference trim
   fingers have a 2 um length, so they cannot share the rows. They form a
   row of their own after the middle row: trim 0 on the array's axis, trims
   1 and 2 split into halves on either side, and the three trim switches at
   the row's ends. The 60 um gate-line MIM covers the middle of the array,
   with iref on its top plate and vss on its bottom plate.

Drivers and base switches
   Drivers wider than 4 um are folded into equal fingers, nmos and pmos
   alike. The switch drivers sit in two rows of about equal length; the
   lower row reaches channel C on Metal2 and the upper one on Metal4, so
   their lines never meet. The PCell draws a finger under 0.3 um as a dog-bone, which is
   placed 0.03 um to the left so its gate meets the pmos gate. The two quad
   base switches are one four-finger HV device (hsh, qb0, hsh, qb1, hsh), so
   each switch has its drain between its own two fingers.

Polyphase network
   One arm (second-stage R and C, the four trim bits with their switches
   and resistors) is drawn once as a cell and placed four times: ip and qn
   as drawn, in and qp mirrored. The output sides of ip and in face each
   other, as do those of qn and qp, so the group is symmetric about the
   axis and about the middle of each half. The output-side MIMs sit over the
   switches next to the output track, which leads the channel, and the
   a-side MIMs sit under the resistors. The output-side MIMs of bits 3 and
   2 share the first row, and those of bits 1 and 0 the second with the
   second-stage MIM. A row takes a MIM while it ends 0.5 um short of the
   strip along the output side, so bits 2 and 3 stay in one row while
   their sides add up to at most 17.4 um. The trim switches are drawn
   1.3 um apart, because the drain line of each bit runs down to the
   channel beside the source line of the next. An arm's own nets (out, the
   second-stage cap top and resistor source, and the four trim controls)
   are tied to mid1 to mid4, trimp and trimn in a 4.6 um strip along its
   output side. Each output rises from the far side of that strip, and the
   nearer output of a pair gets an open end on its base line so both lines
   have one length.

Summing load
   Both resistors sit on the axis, one above the other, so the output lines
   from both VGAs have one length.

Checks
------

``make layout`` builds the GDS and the picture and then runs
``signoff run signoff/core.toml --only drc,lvs,pex``. With the phase trim
bank of its fifth sizing (sized on the extracted core for even steps):

======  ==========================================================
check   result
======  ==========================================================
drc     pass, zero errors (density and antenna rules are not run)
lvs     pass, 366 devices and 32 ports match
pex     pass, 5,140 fF of wiring capacitance
faults  ``tests/faults/layout_swapped_dac_bits.patch`` (bits 5 and 6
        reach each other's switch pair) fails LVS
======  ==========================================================

The faults row is from the clean-clone CI run on the bank before (5,212 fF
of wiring then) and was not run again with this bank. ``make layout``
took 44 s on the wall clock and 75 s of CPU on a shared machine (22 s and
46 s in the CI run), the script alone 1.5 s. The planted fault run
(``signoff run signoff/core.toml --only faults``) took 17 s and 18 s of
CPU in the CI run.

Extracted loads
---------------

Capacitance on the RF nets of the extracted drawn core, summed over every
capacitor with one end on the net. The figures come from ``make extract``
(Magic's extraction of ``build/layout/core.gds`` by ``signoff extract``),
then ``python3 -m vilvec.netcap build/magic/core.spice ip in qp qn outp
outn``:

======  ========  ============================
net     total     estimate in the plan
======  ========  ============================
ip      42.3 fF   12 fF
in      44.1 fF   12 fF
qp      42.4 fF   12 fF
qn      44.2 fF   12 fF
outp    27.9 fF   25 fF
outn    27.3 fF   25 fF
======  ========  ============================

On ip, 16.1 fF go to vss, 4.4 fF to in, 4.3 fF to the VGA tail nodes and
9.6 fF to the trim nodes ipd0 to ipd3 of its own arm, whose MIMs share the
output's bottom plates. These figures are for the bank after its fifth
sizing (even steps, see the design notes); ip carried 49.1 fF after the
fourth sizing and 41.9 fF before it. On outp, 16.7 fF go to vss, 5.4 fF to
outn and 4.2 fF to the quad emitter nodes (ca and cb) of both VGAs. The I
and Q sides agree within 0.01 fF on ip and qp, and in and qn are 0.08 fF
apart. The two lines of each pair (base, output and quad emitter lines)
span the same length, which leaves ip and in 1.8 fF apart (2.8 fF before)
and took outp and outn from 3.8 fF to 1.4 fF apart. The quad collectors on
Metal4 (see Design failures met) brought that to 0.6 fF. outp stays the
higher of the two because it takes the outer output track, 4 um further
from the HBT collectors.

The core's schematic carries no wire-load capacitors, because LVS fails on
ideal elements (``the schematic holds ideal elements, which can't be
drawn: cw_ip ...``). These loads reach a simulation only through the
extracted core.

The base line of each VGA is about 120 um long, since all eight input
HBTs hang on it, and the line from the polyphase arm to it about 60 um.
The phase trim bank was first sized for 42 fF on each output in the
schematic block bench. Its fourth and fifth sizings were made on the
extracted core itself (the design notes have the tables).

Design failures met
-------------------

Base stubs and switch stubs on one channel
   The switch row first reached the base and tail tracks from below while
   the HBT emitters and bases reached them from above. The script's own
   short check found a tda stub on a ts stub at x = 57.8 um, and moving the
   row only moved the short. The switch row now has its own channel,
   joined to the tail and base tracks on Metal4.

Output and base lines of a pair side by side
   With outp next to outn and inp next to inn on 0.8 um pitch along the
   whole HBT row, the first extraction gave 36.5 fF from outp to outn and
   35.5 fF from ip to in (96 fF on ip in all, 62 fF on outp). The quad
   moved next to the input devices, the pairs now have empty tracks
   between them, and the polyphase arms keep their own nets in their own
   quarters. ip fell to 58.9 fF and outp to 32.4 fF.

Long polyphase output lines
   The output tracks sat at the bottom of the polyphase channel, 42 um
   below the VGA base lines. They now lead the channel, the output-side
   MIMs sit over the switches, and the second-stage resistor reaches its
   output track on Metal4. ip fell from 58.9 fF to 49.1 fF. Base and
   output lines then moved to Metal5 with more room between the lines of a
   pair (outp 32.4 to 29.4 fF), and the mirrored arm cell brought ip to
   45.9 fF. The output-side MIMs first took their top plates out above
   the plate, so each trim node's line ran the plate's length under the
   output's bottom plate. Taking it out towards the channel brought ip to
   43.0 fF, and passing the lines between the output plates of the next
   row brought it to 40.0 fF.

Arm tracks meeting their mirror image
   With in and qp mirrored, every arm track that ran to the output side
   met its partner's at the common boundary, and LVS found ip joined to in
   (four HBTs and two MIMs in parallel, 186 nets against 190). Those tracks
   now stop 0.3 um short of the boundary. A tie that landed outside a
   short trim-control track left a Metal3 pad below the minimum area
   (M3.d) and trimn3 open, so the controls now span the whole strip.

Unequal lines within a pair
   The quad emitter line ca reached from the first crossed device to the
   last dummy, while cb started and ended one device further in, so ca
   carried 25.8 fF and cb 22.6 fF. The base lines and output lines were
   uneven in the same way. Each pair's two lines now span the union of
   their reaches.

Second-stage capacitor after the trim change
   After the trim bank change LVS reported ``xcsecondip`` as 31.81 um2 in
   the schematic and 37.58 um2 in the layout. The table now takes the
   5.64 um side.

Off-grid ring and MIM
   A ring height written with four digits left its sides 5 nm short of the
   top strip (Act.b), and a centred 60 um MIM landed off the 5 nm grid. The
   ring now sits on a 10 nm grid and the PCell sizes carry six digits.

Narrow driver nmos
   The PCell draws a finger under 0.3 um as a dog-bone with its gate
   0.03 um further right, which gave Gat.d errors against the gate strap.
   Such a device is now placed 0.03 um to the left.

One long driver row
   The folded drivers of bits 4 to 6 made the driver row 53 um long and the
   VGA 168 um wide. Split into two rows whose lines share Metal2, the upper
   row's lines had to pass between the lower row's and grew to 51 um. The
   upper row now takes Metal4, both rows are about 27 um long, and the core
   is 428 um wide instead of 478 um.

Wider quad base resistors
   The 2 um quad base resistors at the 1 um resistors' pitch gave pSD.b and
   EXTB.b errors between neighbours. The pitch now follows the width.

Trim switch lines across the open switch
   Every source and drain column of a phase trim switch had its own Metal2
   line down to the channel, 32 um long beside a line of the other net.
   Magic's extraction put 55 fF from source to drain of the bit 3 switch,
   so an open bit still passed about half its capacitance and the trim
   reach of the extracted core was half the schematic's. Each side's
   columns now join on a Metal3 bar under the switch and one line a side
   goes down, which leaves 9.2 fF on bit 3.

Control lines one track apart
   The sign and magnitude pins ran 95 um down the VGA's outer edge at 1 um
   pitch (16 fF from each pin to each neighbour), and the switch gate lines
   of channel C sat on adjacent tracks (8 to 10 fF). Neighbours that
   switched the other way slowed each other, and the quiet ones were
   kicked. The pins are now 2 um apart and channel C keeps an empty track
   between its gate lines and between its pin lines. A pin carries 18 fF
   instead of 37 fF.

DAC source tracks the width of the array
   Every bit's source track ran the whole width of each array row it
   appeared in, beside the next bit's, and neighbouring sources coupled 20
   to 70 fF. A track now spans only its own units and its riser. The high
   bits still span the row, and bits 4 to 6 keep 50 to 62 fF to their
   neighbours, which their larger currents recharge quickly.

Dummy tails kept apart
   Joining the two dummy tails (tda and tdb) with a Metal4 bridge made the
   DAC halves' unequal wiring harmless after a word change, but it brings
   back a fault of the first review (RF leak through the shared tail under
   HBT mismatch), so the two tails stay separate nets.

Summing-node load over its limit
   The summing_load row allows 29 fF on each summing node, and outp carried
   29.40 fF (outn 28.02 fF). Each quad collector ran up to the output
   tracks on Metal2, 0.55 um beside its own emitter line to ca or cb, and
   the four outp collectors of each VGA ran 4 um further than those of
   outn. The quad collectors now rise on Metal4, which brought outp to
   27.88 fF and outn to 27.26 fF. ca and cb of both VGAs fell by 0.2 to
   0.3 fF, and ip, in, qp and qn stayed within 0.01 fF. These figures come
   from ``make extract`` and ``python3 -m vilvec.netcap
   build/magic/core.spice``, as in Extracted loads.

   We also drew vga_i with its two output tracks swapped, so that each
   output has the long collector lines in one VGA only, with the lines
   changing tracks on the axis. With the Metal4 collectors this gave
   27.73 fF on outp and 28.00 fF on outn. The crossing added about 0.3 fF
   to each line and raised the larger of the two, so the swap was dropped.
   Without the Metal4 collectors the swap missed the row: with outn
   crossing under the lower outp line on a Metal4 loop, outp carried
   28.82 fF and outn 29.36 fF, and with outn stepping over the outp riser
   1.2 um above the upper track, 29.00 fF and 29.39 fF. In the swapped
   layout, lifting the upper lines between the VGAs by 7 um and 4.6 um,
   past Magic's 8 um side halo of the lower lines, cut the outp to outn
   coupling from 5.6 fF to 3.4 fF but raised the load to vss by 2.7 fF
   (29.90 fF and 29.99 fF, against 29.18 fF and 29.55 fF unlifted). Magic
   counts a line's fringe to the substrate as shielded by a neighbour within
   the halo, so the 4 um pitch is kept. A 2 um Metal2 jog of each quad
   collector away from its emitter line raised both outputs by about
   0.85 fF.

Trim MIMs in three rows
   With MIM sides of 7.42 um on bit 2 and 9.81 um on bit 3 the output MIM
   of bit 2 no longer fitted beside bit 3 in the first row, which needed
   1.0 um to spare before the strip along the output side. The output
   plates took three rows with longer lines, and qn rose from 43.98 to
   48.25 fF. A row now needs 0.5 um to spare, which changes no other row of
   the core (the GDS of the bank before was the same shape for shape with
   either rule), and bits 2 and 3 keep one row up to 17.4 um of sides.

Lines of neighbouring trim switches
   The trim switches stood 0.6 um apart, so the drain line of each bit ran
   down to the channel 0.85 um from the source line of the next, and each
   pair coupled 3.6 to 5.1 fF. An open bit then still passed part of its
   neighbour's step. Drawn 1.3 um apart, which the narrower switches left
   room for, the pairs couple 2.5 to 4.0 fF (the capacitors between those
   nodes in the netlist of ``make extract``) and ip stays at 42.1 fF.
