* vilvec macro: bias, input buffer, core and driver
.subckt vilvec rf_inp rf_inn rf_outp rf_outn i_sign i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5 i_mag6
+ q_sign q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 q_mag6 ptrim0 ptrim1 ptrim2 ptrim3
+ gtrim0 gtrim1 gtrim2 vcc vdd_dig vss

xbias ib_inbuf ib_vga_i ib_vga_q ib_driver vcc vss bias

xinbuf rf_inp rf_inn buf_p buf_n ib_inbuf vcc vss inbuf

xcore buf_p buf_n sum_p sum_n i_sign i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5 i_mag6
+ q_sign q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 q_mag6 ptrim0 ptrim1 ptrim2 ptrim3
+ gtrim0 gtrim1 gtrim2 ib_vga_i ib_vga_q vcc vdd_dig vss core

xdriver sum_p sum_n rf_outp rf_outn ib_driver vcc vss driver

* wire load estimates
cw_buf_p buf_p vss 15f
cw_buf_n buf_n vss 15f
cw_sum_p sum_p vss 20f
cw_sum_n sum_n vss 20f
cw_out_p rf_outp vss 30f
cw_out_n rf_outn vss 30f
cw_ib_vga_i ib_vga_i vss 50f
cw_ib_vga_q ib_vga_q vss 50f
cw_ib_inbuf ib_inbuf vss 50f
cw_ib_driver ib_driver vss 50f
.ends vilvec
