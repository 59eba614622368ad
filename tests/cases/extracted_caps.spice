* capacitors with known totals: a = 12 fF, b = 7.5 fF, c = 0.5 fF
X1 a b vss sg13_lv_nmos w=1u l=0.13u
Cw0 a vss 10f
Cw1 b a 2e-15
Cw2 vss b 5.5e-15
C3 c vss 0.5f
Rx a b 100
