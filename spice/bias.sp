* regulated PTAT bias with start-up

* core with its loop open between the amplifier output and the mirror gates
.subckt bias_core ib_inbuf ib_vga_i ib_vga_q ib_driver amp_out gate vcc vss

* core mirror, 25 uA a branch at 27 C
* Every copy of gate is 3.2 um of width a uA at L = 2 um. Large devices hold the branch
* ratio to about 0.5%, because a branch error lands on the PTAT voltage.
xp1 node_a gate vcc vcc sg13_hv_pmos w=80u l=2u ng=8 ad=12p as=12p pd=85.4u ps=85.4u
xp2 node_b gate vcc vcc sg13_hv_pmos w=80u l=2u ng=8 ad=12p as=12p pd=85.4u ps=85.4u

* PTAT pair, 1:8 area
* Each side is eight separate devices, because the kit draws a 10% area error for every
* npn13G2 whatever its size, and eight of them average it down to 3.5%.
xq1a node_a node_a vss vss npn13G2 Nx=1
xq1b node_a node_a vss vss npn13G2 Nx=1
xq1c node_a node_a vss vss npn13G2 Nx=1
xq1d node_a node_a vss vss npn13G2 Nx=1
xq1e node_a node_a vss vss npn13G2 Nx=1
xq1f node_a node_a vss vss npn13G2 Nx=1
xq1g node_a node_a vss vss npn13G2 Nx=1
xq1h node_a node_a vss vss npn13G2 Nx=1
xq2a node_b node_b emit_b vss npn13G2 Nx=8
xq2b node_b node_b emit_b vss npn13G2 Nx=8
xq2c node_b node_b emit_b vss npn13G2 Nx=8
xq2d node_b node_b emit_b vss npn13G2 Nx=8
xq2e node_b node_b emit_b vss npn13G2 Nx=8
xq2f node_b node_b emit_b vss npn13G2 Nx=8
xq2g node_b node_b emit_b vss npn13G2 Nx=8
xq2h node_b node_b emit_b vss npn13G2 Nx=8
xrptat emit_b vss vss rppd w=2u l=16.4u

* level shift to the amplifier, PMOS followers that carry no core current
xpfa shift_a node_a vss vcc sg13_hv_pmos w=80u l=2u ng=8 ad=12p as=12p pd=85.4u ps=85.4u
xpfb shift_b node_b vss vcc sg13_hv_pmos w=80u l=2u ng=8 ad=12p as=12p pd=85.4u ps=85.4u
xpsa shift_a gate vcc vcc sg13_hv_pmos w=32u l=2u ng=4 ad=4.8p as=4.8p pd=35u ps=35u
xpsb shift_b gate vcc vcc sg13_hv_pmos w=32u l=2u ng=4 ad=4.8p as=4.8p pd=35u ps=35u

* error amplifier, 5 uA a side
xm1 amp_diode shift_b amp_tail vss sg13_hv_nmos w=80u l=4u ng=4 ad=12p as=12p pd=84u ps=84u
xm2 amp_out shift_a amp_tail vss sg13_hv_nmos w=80u l=4u ng=4 ad=12p as=12p pd=84u ps=84u
xm3 amp_diode amp_diode vcc vcc sg13_hv_pmos w=20u l=4u ng=2 ad=3p as=3p pd=21u ps=21u
xm4 amp_out amp_diode vcc vcc sg13_hv_pmos w=20u l=4u ng=2 ad=3p as=3p pd=21u ps=21u
xm5 amp_tail tail_gate vss vss sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xm6 tail_gate tail_gate vss vss sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
* The tail is fed from vcc, not from the mirror gates: a gate-fed tail outran the
* loads when the gates fell and latched the core at full current.
xrtail vcc tail_gate vss rhigh w=0.5u l=66u

* dominant pole on the mirror gates, 1.9 pF
xccomp vcc gate cap_cmim w=36u l=36u

* PTAT outputs, 120 uA at 27 C
* 20% over the first design buys 1.6 dB of VGA gain, which the extracted core's wiring took away.
xp6 ib_vga_i gate vcc vcc sg13_hv_pmos w=374.4u l=2u ng=32 ad=56.16p as=56.16p pd=394.2u ps=394.2u
xp7 ib_vga_q gate vcc vcc sg13_hv_pmos w=374.4u l=2u ng=32 ad=56.16p as=56.16p pd=394.2u ps=394.2u

* Vbe/R current: the follower xmv holds vbe_r at the Vbe of xq3, which xpq feeds with a PTAT current
* The follower is LV for its low threshold, and 30 kohm above xq3 keeps its Vce under 1.5 V at -40 C.
xpq q3_collector gate vcc vcc sg13_hv_pmos w=32u l=2u ng=4 ad=4.8p as=4.8p pd=35u ps=35u
xrq3 q3_collector q3_drop vss rppd w=0.5u l=57u
xq3 q3_drop vbe_r vss vss npn13G2 Nx=1
xmv vbe_drain q3_collector vbe_r vss sg13_lv_nmos w=20u l=1u ng=2 ad=3p as=3p pd=21.2u ps=21.2u
xrv vbe_r vss vss rppd w=1u l=87u
xcq q3_collector vss cap_cmim w=15u l=15u
xpv vbe_drain vbe_drain vcc vcc sg13_hv_pmos w=48u l=2u ng=4 ad=7.2p as=7.2p pd=51u ps=51u

* flat input-buffer output, PTAT plus Vbe/R, 400 uA
* driver output, 200 uA at 27 C, twice the PTAT share of a flat output, so it rises 0.15% a degree
xp5a ib_inbuf gate vcc vcc sg13_hv_pmos w=416u l=2u ng=64 ad=62.4p as=62.4p pd=456.8u ps=456.8u
xp5b ib_inbuf vbe_drain vcc vcc sg13_hv_pmos w=392u l=2u ng=32 ad=58.8p as=58.8p pd=413.6u ps=413.6u
xp8a ib_driver gate vcc vcc sg13_hv_pmos w=400u l=2u ng=40 ad=60p as=60p pd=424.6u ps=424.6u
xp8b ib_driver vbe_drain vcc vcc sg13_hv_pmos w=108u l=2u ng=9 ad=16.2p as=16.2p pd=114u ps=114u

* start-up: kick rises unless the core mirror carries current, and then pulls the mirror gates down
* The long pull-up and pull-down draw about 1 uA against the 10 uA detector copy.
xpdet detect gate vcc vcc sg13_hv_pmos w=32u l=2u ng=4 ad=4.8p as=4.8p pd=35u ps=35u
xmpd detect vcc vss vss sg13_hv_nmos w=0.5u l=80u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpu kick vss vcc vcc sg13_hv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmdet kick detect vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmkick gate kick vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
.ends bias_core

.subckt bias ib_inbuf ib_vga_i ib_vga_q ib_driver vcc vss
xcore ib_inbuf ib_vga_i ib_vga_q ib_driver gate gate vcc vss bias_core
.ends bias
