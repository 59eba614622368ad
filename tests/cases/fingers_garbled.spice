* a finger whose width is not a number
X0 d g s vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=wide l=1u
