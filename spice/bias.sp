* regulated PTAT bias with start-up

* core with its loop open between the amplifier output and the mirror gates
.subckt bias_core ib_inbuf ib_vga_i ib_vga_q ib_driver amp_out gate vcc vss

* core mirror, 76 uA a branch at 27 C, L = 2 um for matching to the outputs
xp1 top_a gate vcc vcc sg13_hv_pmos w=70u l=2u ng=2 ad=10.5p as=10.5p pd=71u ps=71u
xp2 top_b gate vcc vcc sg13_hv_pmos w=70u l=2u ng=2 ad=10.5p as=10.5p pd=71u ps=71u

* 0.6 V level shift lifts the amplifier inputs above its NMOS tail headroom
xrta top_a node_a vss rppd w=1u l=30.6u
xrtb top_b node_b vss rppd w=1u l=30.6u

* PTAT pair, 1:8 area, 25 uA at 27 C
xq1 node_a node_a vss vss npn13G2 Nx=1
xq2 node_b node_b emit_b vss npn13G2 Nx=8
xrptat emit_b vss vss rppd w=2u l=16.4u

* Vbe/R legs, equal on both sides, make the branch current flat over temperature
xrva node_a vss vss rppd w=1u l=57u
xrvb node_b vss vss rppd w=1u l=57u

* error amplifier, 10 uA a side
xm1 amp_diode top_b amp_tail vss sg13_hv_nmos w=20u l=1u ng=2 ad=3p as=3p pd=21u ps=21u
xm2 amp_out top_a amp_tail vss sg13_hv_nmos w=20u l=1u ng=2 ad=3p as=3p pd=21u ps=21u
xm3 amp_diode amp_diode vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xm4 amp_out amp_diode vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xm5 amp_tail tail_gate vss vss sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xm6 tail_gate tail_gate vss vss sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xp4 tail_gate gate vcc vcc sg13_hv_pmos w=20u l=2u ng=1 ad=6p as=6p pd=40.6u ps=40.6u

* dominant pole on the mirror gates, 1.9 pF
xccomp vcc gate cap_cmim w=36u l=36u

* PTAT outputs, 100 uA at 27 C, copied from Q1 by an Nx=4 device
xqm ptat_c node_a vss vss npn13G2 Nx=4

* 4 kohm holds Vce of the copy below 1.5 V at 2.625 V
xrcm ptat_d ptat_c vss rppd w=1u l=15.2u
xp3 ptat_d ptat_d vcc vcc sg13_hv_pmos w=100u l=2u ng=4 ad=15p as=15p pd=102u ps=102u
xp5 ib_inbuf ptat_d vcc vcc sg13_hv_pmos w=100u l=2u ng=4 ad=15p as=15p pd=102u ps=102u
xp6 ib_vga_i ptat_d vcc vcc sg13_hv_pmos w=100u l=2u ng=4 ad=15p as=15p pd=102u ps=102u
xp7 ib_vga_q ptat_d vcc vcc sg13_hv_pmos w=100u l=2u ng=4 ad=15p as=15p pd=102u ps=102u

* flat output, 200 uA (2.4 times a core branch)
xp8 ib_driver gate vcc vcc sg13_hv_pmos w=184u l=2u ng=8 ad=28p as=28p pd=188u ps=188u

* start-up: kick rises unless the PTAT copy carries current, and then pulls the mirror gates down
* The long pull-up and pull-down draw about 1 uA against the 10 uA detector copy.
* Sensing Q1 current rather than a node voltage also rejects the state where Q1 and Q2 are off and only the Vbe/R legs conduct.
xpdet detect ptat_d vcc vcc sg13_hv_pmos w=10u l=2u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmpd detect vcc vss vss sg13_hv_nmos w=0.5u l=80u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpu kick vss vcc vcc sg13_hv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmdet kick detect vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmkick gate kick vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
.ends bias_core

.subckt bias ib_inbuf ib_vga_i ib_vga_q ib_driver vcc vss
xcore ib_inbuf ib_vga_i ib_vga_q ib_driver gate gate vcc vss bias_core
.ends bias
