* three fingers of one device, one written drain and source swapped, and two devices that must stay apart
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1.4u l=1u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1.4u l=1u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1.4u l=1u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1.4u l=2u pre_layout=0
X4 d g d2 vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1.4u l=1u pre_layout=0
X5 d g s vss npn13g2 nx=4
C0 d vss 1.5f
.ends cell
