* vilvec core: polyphase network, I and Q VGAs and their shared summing load
.subckt core inp inn outp outn i_sign i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5 i_mag6
+ q_sign q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 q_mag6 ptrim0 ptrim1 ptrim2 ptrim3
+ gtrim0 gtrim1 gtrim2 iref_i iref_q vcc vdd_dig vss

* quadrature split
xpoly inp inn ip in qp qn ptrim0 ptrim1 ptrim2 ptrim3 vdd_dig vss polyphase

* I path, gain trim held at code 4
xvga_i ip in outp outn i_sign i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5 i_mag6
+ vss vss vdd_dig iref_i vcc vdd_dig vss vga

* Q path
xvga_q qp qn outp outn q_sign q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 q_mag6
+ gtrim0 gtrim1 gtrim2 iref_q vcc vdd_dig vss vga

* summing load, 90 ohm a side for 0.36 V at 4 mA
xload_p vcc outp vss rppd w=8e-6 l=2.45e-6
xload_n vcc outn vss rppd w=8e-6 l=2.45e-6

* wire load estimates, removed once the core is extracted
* The values are those of the first extraction of the drawn core.
cw_ip ip vss 42f
cw_in in vss 42f
cw_qp qp vss 42f
cw_qn qn vss 42f
cw_outp outp vss 29f
cw_outn outn vss 29f
.ends core
