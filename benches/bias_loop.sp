bias_loop: loop gain of the regulated PTAT core by double injection

vcc vcc 0 {vdd}

* real loads of the bias outputs: input buffer, core at full scale and driver
.subckt loads ib_inbuf ib_vga_i ib_vga_q ib_driver vcc vdig vss
xinbuf rf_p rf_n buf_p buf_n ib_inbuf vcc vss inbuf
xcore buf_p buf_n sum_p sum_n vss vdig vdig vdig vdig vdig vdig vdig
+ vss vdig vdig vdig vdig vdig vdig vdig vss vss vss vdig vss vss vdig
+ ib_vga_i ib_vga_q vcc vdig vss core
xdriver sum_p sum_n out_p out_n ib_driver vcc vss driver
rload out_p out_n 100
.ends loads

vdig vdig 0 {vdd_dig}

* the closed cell reports the operating currents
xclosed closed_inbuf closed_vga_i closed_vga_q closed_driver vcc 0 bias
vsense_inbuf closed_inbuf load_inbuf 0
vsense_vga_i closed_vga_i load_vga_i 0
vsense_vga_q closed_vga_q load_vga_q 0
vsense_driver closed_driver load_driver 0
xclosed_loads load_inbuf load_vga_i load_vga_q load_driver vcc vdig 0 loads

* loop opened between the amplifier output and the mirror gates
* A series voltage and a shunt current injection (Middlebrook) keep the loading of both sides. A plain L and C break would drop the gate capacitance from the high-impedance amplifier output.
xdut ib_inbuf ib_vga_i ib_vga_q ib_driver amp_out gate vcc 0 bias_core
vinj gate amp_out dc 0 ac 1
iinj 0 gate dc 0 ac 0
xdut_loads ib_inbuf ib_vga_i ib_vga_q ib_driver vcc vdig 0 loads

.control
save v(amp_out) v(gate) vinj#branch vsense_inbuf#branch vsense_vga_i#branch vsense_vga_q#branch vsense_driver#branch
op
foreach output inbuf vga_i vga_q driver
  let value_ua = 1e6*vsense_{$output}#branch
  echo "ib_{$output}_ua = $&value_ua"
end

* voltage injection
ac dec 20 10 10g
let tv = -v(amp_out)/v(gate)
set voltage_plot = $curplot

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10g
let ibreak = -vinj#branch
let ti = -ibreak/(ibreak + 1)
let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let loop_gain_db = loop_db[0]
echo "loop_gain_db = $&loop_gain_db"
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase at=unity_gain_hz
let phase_margin_deg = 180 + crossing_phase - 180/pi*ph(loop[0])
echo "unity_gain_hz = $&unity_gain_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
