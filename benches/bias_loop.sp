bias_loop: loop gain of the regulated PTAT core by double injection

vcc vcc 0 {vdd}

* block-side sinks, one diode-connected npn13G2 each
xsink_inbuf ib_inbuf ib_inbuf 0 0 npn13G2 Nx=1
xsink_vga_i ib_vga_i ib_vga_i 0 0 npn13G2 Nx=1
xsink_vga_q ib_vga_q ib_vga_q 0 0 npn13G2 Nx=1
xsink_driver ib_driver ib_driver 0 0 npn13G2 Nx=1

* the closed cell beside it reports the operating currents
xclosed closed_inbuf closed_vga_i closed_vga_q closed_driver vcc 0 bias
vsense_inbuf closed_inbuf sink_inbuf 0
vsense_driver closed_driver sink_driver 0
xsink_closed_inbuf sink_inbuf sink_inbuf 0 0 npn13G2 Nx=1
xsink_closed_vga_i closed_vga_i closed_vga_i 0 0 npn13G2 Nx=1
xsink_closed_vga_q closed_vga_q closed_vga_q 0 0 npn13G2 Nx=1
xsink_closed_driver sink_driver sink_driver 0 0 npn13G2 Nx=1

* loop opened between the amplifier output and the mirror gates
* A series voltage and a shunt current injection (Middlebrook) keep the loading of both sides. A plain L and C break would drop the gate capacitance from the high-impedance amplifier output.
xdut ib_inbuf ib_vga_i ib_vga_q ib_driver amp_out gate vcc 0 bias_core
vinj gate amp_out dc 0 ac 1
iinj 0 gate dc 0 ac 0

.control
save v(amp_out) v(gate) vinj#branch vsense_inbuf#branch vsense_driver#branch
op
let ib_inbuf_ua = 1e6*vsense_inbuf#branch
let ib_driver_ua = 1e6*vsense_driver#branch
echo "ib_inbuf_ua = $&ib_inbuf_ua"
echo "ib_driver_ua = $&ib_driver_ua"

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
