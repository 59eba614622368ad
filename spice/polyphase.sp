* polyphase: two-stage RC-CR quadrature network with phase trim
.subckt polyphase inp inn ip in qp qn ptrim0 ptrim1 ptrim2 ptrim3 vdd_dig vss

* first stage
xrfirst1 inp mid1 vss rppd w=4u l=0.65u $ 60 ohm, pole 10% below 24.125 GHz
xrfirst2 inp mid2 vss rppd w=4u l=0.65u
xrfirst3 inn mid3 vss rppd w=4u l=0.65u
xrfirst4 inn mid4 vss rppd w=4u l=0.65u
xcfirst1 inn mid1 cap_cmim w=8.97u l=8.97u $ 122 fF
xcfirst2 inp mid2 cap_cmim w=8.97u l=8.97u
xcfirst3 inp mid3 cap_cmim w=8.97u l=8.97u
xcfirst4 inn mid4 cap_cmim w=8.97u l=8.97u

* second stage
* This arm order makes Q lead I by 90 degrees.
xrsecondip mid1 ip vss rppd w=4u l=0.65u $ 60 ohm, pole 11% above 24.125 GHz at the middle trim code
xrsecondqp mid2 qp vss rppd w=4u l=0.65u
xrsecondin mid3 in vss rppd w=4u l=0.65u
xrsecondqn mid4 qn vss rppd w=4u l=0.65u
xcsecondip mid4 ip cap_cmim w=4.85u l=4.85u $ 35 fF, the rest of the arm is the trim bank
xcsecondqp mid1 qp cap_cmim w=4.85u l=4.85u
xcsecondin mid2 in cap_cmim w=4.85u l=4.85u
xcsecondqn mid3 qn cap_cmim w=4.85u l=4.85u

* trim drivers
* A set bit adds its capacitance to both I arms and takes the same from both Q arms.
* The levels are then symmetric about the middle code and every phase sees the same load.
xminvn0 trimn0 ptrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter, it drives only the gate resistors
xminvp0 trimn0 ptrim0 vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbufn0 trimp0 trimn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbufp0 trimp0 trimn0 vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xminvn1 trimn1 ptrim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvp1 trimn1 ptrim1 vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbufn1 trimp1 trimn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbufp1 trimp1 trimn1 vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xminvn2 trimn2 ptrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvp2 trimn2 ptrim2 vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbufn2 trimp2 trimn2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbufp2 trimp2 trimn2 vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xminvn3 trimn3 ptrim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvp3 trimn3 ptrim3 vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbufn3 trimp3 trimn3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbufp3 trimp3 trimn3 vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* trim bank, ip arm, on for a 1
* Sized on the extracted core, whose switch wiring, inner nodes and couplings between bits take part
* of each step, so the capacitors are far from binary while the steps are even (about 1.5 deg at 27 C).
* The switches of bits 1 to 3 are narrow on purpose. Their on-resistance makes a set bit partly
* resistive, which cancels part of the gain change that the series capacitor brings against the
* capacitive load of the output.
xctrimip0a mid4 ips0 cap_cmim w=3.89u l=3.89u $ 22.8 fF, two in series give 11.4 fF
xmtrimip0 ips0 ipg0 ipd0 vss sg13_lv_nmos w=3.8u l=0.13u ng=1 ad=1.14p as=1.14p pd=8.2u ps=8.2u $ about 164 ohm on
xctrimip0b ipd0 ip cap_cmim w=3.89u l=3.89u
xrtrimip0s ips0 vss vss rppd w=0.5u l=9.5u $ 5 kohm holds the switch at 0 V
xrtrimip0d ipd0 vss vss rppd w=0.5u l=9.5u
xrtrimip0g trimp0 ipg0 vss rppd w=0.5u l=19.2u $ 10 kohm lets the gate float at RF
xctrimip1a mid4 ips1 cap_cmim w=5.42u l=5.42u $ 44.2 fF, two in series give 22.1 fF
xmtrimip1 ips1 ipg1 ipd1 vss sg13_lv_nmos w=5.32u l=0.13u ng=2 ad=1.596p as=1.596p pd=11.84u ps=11.84u $ about 117 ohm on
xctrimip1b ipd1 ip cap_cmim w=5.42u l=5.42u
xrtrimip1s ips1 vss vss rppd w=0.5u l=9.5u
xrtrimip1d ipd1 vss vss rppd w=0.5u l=9.5u
xrtrimip1g trimp1 ipg1 vss rppd w=0.5u l=19.2u
xctrimip2a mid4 ips2 cap_cmim w=7.38u l=7.38u $ 81.9 fF, two in series give 41.0 fF
xmtrimip2 ips2 ipg2 ipd2 vss sg13_lv_nmos w=9.12u l=0.13u ng=4 ad=2.736p as=2.736p pd=20.64u ps=20.64u $ about 68 ohm on
xctrimip2b ipd2 ip cap_cmim w=7.38u l=7.38u
xrtrimip2s ips2 vss vss rppd w=0.5u l=9.5u
xrtrimip2d ipd2 vss vss rppd w=0.5u l=9.5u
xrtrimip2g trimp2 ipg2 vss rppd w=0.5u l=19.2u
xctrimip3a mid4 ips3 cap_cmim w=9.8u l=9.8u $ 144 fF, two in series give 72.2 fF
xmtrimip3 ips3 ipg3 ipd3 vss sg13_lv_nmos w=15.2u l=0.13u ng=4 ad=4.56p as=4.56p pd=32.8u ps=32.8u $ about 41 ohm on
xctrimip3b ipd3 ip cap_cmim w=9.8u l=9.8u
xrtrimip3s ips3 vss vss rppd w=0.5u l=9.5u
xrtrimip3d ipd3 vss vss rppd w=0.5u l=9.5u
xrtrimip3g trimp3 ipg3 vss rppd w=0.5u l=19.2u

* trim bank, in arm, on for a 1
xctrimin0a mid2 ins0 cap_cmim w=3.89u l=3.89u
xmtrimin0 ins0 ing0 ind0 vss sg13_lv_nmos w=3.8u l=0.13u ng=1 ad=1.14p as=1.14p pd=8.2u ps=8.2u
xctrimin0b ind0 in cap_cmim w=3.89u l=3.89u
xrtrimin0s ins0 vss vss rppd w=0.5u l=9.5u
xrtrimin0d ind0 vss vss rppd w=0.5u l=9.5u
xrtrimin0g trimp0 ing0 vss rppd w=0.5u l=19.2u
xctrimin1a mid2 ins1 cap_cmim w=5.42u l=5.42u
xmtrimin1 ins1 ing1 ind1 vss sg13_lv_nmos w=5.32u l=0.13u ng=2 ad=1.596p as=1.596p pd=11.84u ps=11.84u
xctrimin1b ind1 in cap_cmim w=5.42u l=5.42u
xrtrimin1s ins1 vss vss rppd w=0.5u l=9.5u
xrtrimin1d ind1 vss vss rppd w=0.5u l=9.5u
xrtrimin1g trimp1 ing1 vss rppd w=0.5u l=19.2u
xctrimin2a mid2 ins2 cap_cmim w=7.38u l=7.38u
xmtrimin2 ins2 ing2 ind2 vss sg13_lv_nmos w=9.12u l=0.13u ng=4 ad=2.736p as=2.736p pd=20.64u ps=20.64u
xctrimin2b ind2 in cap_cmim w=7.38u l=7.38u
xrtrimin2s ins2 vss vss rppd w=0.5u l=9.5u
xrtrimin2d ind2 vss vss rppd w=0.5u l=9.5u
xrtrimin2g trimp2 ing2 vss rppd w=0.5u l=19.2u
xctrimin3a mid2 ins3 cap_cmim w=9.8u l=9.8u
xmtrimin3 ins3 ing3 ind3 vss sg13_lv_nmos w=15.2u l=0.13u ng=4 ad=4.56p as=4.56p pd=32.8u ps=32.8u
xctrimin3b ind3 in cap_cmim w=9.8u l=9.8u
xrtrimin3s ins3 vss vss rppd w=0.5u l=9.5u
xrtrimin3d ind3 vss vss rppd w=0.5u l=9.5u
xrtrimin3g trimp3 ing3 vss rppd w=0.5u l=19.2u

* trim bank, qp arm, on for a 0
xctrimqp0a mid1 qps0 cap_cmim w=3.89u l=3.89u
xmtrimqp0 qps0 qpg0 qpd0 vss sg13_lv_nmos w=3.8u l=0.13u ng=1 ad=1.14p as=1.14p pd=8.2u ps=8.2u
xctrimqp0b qpd0 qp cap_cmim w=3.89u l=3.89u
xrtrimqp0s qps0 vss vss rppd w=0.5u l=9.5u
xrtrimqp0d qpd0 vss vss rppd w=0.5u l=9.5u
xrtrimqp0g trimn0 qpg0 vss rppd w=0.5u l=19.2u
xctrimqp1a mid1 qps1 cap_cmim w=5.42u l=5.42u
xmtrimqp1 qps1 qpg1 qpd1 vss sg13_lv_nmos w=5.32u l=0.13u ng=2 ad=1.596p as=1.596p pd=11.84u ps=11.84u
xctrimqp1b qpd1 qp cap_cmim w=5.42u l=5.42u
xrtrimqp1s qps1 vss vss rppd w=0.5u l=9.5u
xrtrimqp1d qpd1 vss vss rppd w=0.5u l=9.5u
xrtrimqp1g trimn1 qpg1 vss rppd w=0.5u l=19.2u
xctrimqp2a mid1 qps2 cap_cmim w=7.38u l=7.38u
xmtrimqp2 qps2 qpg2 qpd2 vss sg13_lv_nmos w=9.12u l=0.13u ng=4 ad=2.736p as=2.736p pd=20.64u ps=20.64u
xctrimqp2b qpd2 qp cap_cmim w=7.38u l=7.38u
xrtrimqp2s qps2 vss vss rppd w=0.5u l=9.5u
xrtrimqp2d qpd2 vss vss rppd w=0.5u l=9.5u
xrtrimqp2g trimn2 qpg2 vss rppd w=0.5u l=19.2u
xctrimqp3a mid1 qps3 cap_cmim w=9.8u l=9.8u
xmtrimqp3 qps3 qpg3 qpd3 vss sg13_lv_nmos w=15.2u l=0.13u ng=4 ad=4.56p as=4.56p pd=32.8u ps=32.8u
xctrimqp3b qpd3 qp cap_cmim w=9.8u l=9.8u
xrtrimqp3s qps3 vss vss rppd w=0.5u l=9.5u
xrtrimqp3d qpd3 vss vss rppd w=0.5u l=9.5u
xrtrimqp3g trimn3 qpg3 vss rppd w=0.5u l=19.2u

* trim bank, qn arm, on for a 0
xctrimqn0a mid3 qns0 cap_cmim w=3.89u l=3.89u
xmtrimqn0 qns0 qng0 qnd0 vss sg13_lv_nmos w=3.8u l=0.13u ng=1 ad=1.14p as=1.14p pd=8.2u ps=8.2u
xctrimqn0b qnd0 qn cap_cmim w=3.89u l=3.89u
xrtrimqn0s qns0 vss vss rppd w=0.5u l=9.5u
xrtrimqn0d qnd0 vss vss rppd w=0.5u l=9.5u
xrtrimqn0g trimn0 qng0 vss rppd w=0.5u l=19.2u
xctrimqn1a mid3 qns1 cap_cmim w=5.42u l=5.42u
xmtrimqn1 qns1 qng1 qnd1 vss sg13_lv_nmos w=5.32u l=0.13u ng=2 ad=1.596p as=1.596p pd=11.84u ps=11.84u
xctrimqn1b qnd1 qn cap_cmim w=5.42u l=5.42u
xrtrimqn1s qns1 vss vss rppd w=0.5u l=9.5u
xrtrimqn1d qnd1 vss vss rppd w=0.5u l=9.5u
xrtrimqn1g trimn1 qng1 vss rppd w=0.5u l=19.2u
xctrimqn2a mid3 qns2 cap_cmim w=7.38u l=7.38u
xmtrimqn2 qns2 qng2 qnd2 vss sg13_lv_nmos w=9.12u l=0.13u ng=4 ad=2.736p as=2.736p pd=20.64u ps=20.64u
xctrimqn2b qnd2 qn cap_cmim w=7.38u l=7.38u
xrtrimqn2s qns2 vss vss rppd w=0.5u l=9.5u
xrtrimqn2d qnd2 vss vss rppd w=0.5u l=9.5u
xrtrimqn2g trimn2 qng2 vss rppd w=0.5u l=19.2u
xctrimqn3a mid3 qns3 cap_cmim w=9.8u l=9.8u
xmtrimqn3 qns3 qng3 qnd3 vss sg13_lv_nmos w=15.2u l=0.13u ng=4 ad=4.56p as=4.56p pd=32.8u ps=32.8u
xctrimqn3b qnd3 qn cap_cmim w=9.8u l=9.8u
xrtrimqn3s qns3 vss vss rppd w=0.5u l=9.5u
xrtrimqn3d qnd3 vss vss rppd w=0.5u l=9.5u
xrtrimqn3g trimn3 qng3 vss rppd w=0.5u l=19.2u

.ends polyphase
