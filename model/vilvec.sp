* vilvec macro model: input buffer, polyphase network, two VGAs and driver in Verilog-A
* The parameters are the model bench's fit at one corner; these defaults are unity blocks.
.subckt vilvec rf_inp rf_inn rf_outp rf_outn i_sign i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5 i_mag6
+ q_sign q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 q_mag6 ptrim0 ptrim1 ptrim2 ptrim3
+ gtrim0 gtrim1 gtrim2 vcc vdd_dig vss
+ params: rterm=100 cterm=0 g_in=1 t_in=0 in_sat=1 in_n=2 in_alpha=0 in_beta=0
+ r0=1 rbit0=0 rbit1=0 rbit2=0 rbit3=0 r2=0 e0=0 e1=0 e2=0
+ i_g=1e-4 i_k=0.8 i_w0=1 i_w1=2 i_w2=4 i_w3=8 i_w4=16 i_w5=32 i_w6=64 i_f0=0 i_f1=0 i_f2=0
+ i_leak_a=0 i_leak_b=0
+ q_g=1e-4 q_k=0.8 q_w0=1 q_w1=2 q_w2=4 q_w3=8 q_w4=16 q_w5=32 q_w6=64 q_f0=0 q_f1=0 q_f2=0
+ q_leak_a=0 q_leak_b=0 gbit0=0 gbit1=0 gbit2=0 pbit0=0 pbit1=0 pbit2=0
+ g_d=1 t_d=0 d_sat=1 d_n=2 d_alpha=0 d_beta=0

.model inbuf_model vilvec_inbuf rterm={rterm} cterm={cterm} g_in={g_in} t_in={t_in} a_sat={in_sat} n={in_n}
+ alpha={in_alpha} beta={in_beta}
.model polyphase_model vilvec_polyphase r0={r0} rbit0={rbit0} rbit1={rbit1} rbit2={rbit2} rbit3={rbit3}
+ r2={r2} e0={e0} e1={e1} e2={e2}
.model vga_i_model vilvec_vga g={i_g} k={i_k} w0={i_w0} w1={i_w1} w2={i_w2} w3={i_w3} w4={i_w4} w5={i_w5}
+ w6={i_w6} f0={i_f0} f1={i_f1} f2={i_f2} leak_a={i_leak_a} leak_b={i_leak_b}
.model vga_q_model vilvec_vga g={q_g} k={q_k} w0={q_w0} w1={q_w1} w2={q_w2} w3={q_w3} w4={q_w4} w5={q_w5}
+ w6={q_w6} f0={q_f0} f1={q_f1} f2={q_f2} leak_a={q_leak_a} leak_b={q_leak_b}
+ gbit0={gbit0} gbit1={gbit1} gbit2={gbit2} pbit0={pbit0} pbit1={pbit1} pbit2={pbit2}
.model driver_model vilvec_driver g_d={g_d} t_d={t_d} a_sat={d_sat} n={d_n} alpha={d_alpha} beta={d_beta}

ninbuf rf_inp rf_inn buf_p buf_n vss inbuf_model

npoly buf_p buf_n ip in qp qn ptrim0 ptrim1 ptrim2 ptrim3 vdd_dig vss polyphase_model

* I path, gain trim held at code 4 as in the core
nvga_i ip in sum_p sum_n i_sign i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5 i_mag6
+ vss vss vdd_dig vdd_dig vss vga_i_model

nvga_q qp qn sum_p sum_n q_sign q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 q_mag6
+ gtrim0 gtrim1 gtrim2 vdd_dig vss vga_q_model

* summing load
rsum_p sum_p vss 90
rsum_n sum_n vss 90

ndriver sum_p sum_n rf_outp rf_outn vss driver_model

* the supply carries no model current
rvcc vcc vss 1meg
.ends vilvec
