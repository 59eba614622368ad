startup: bias start-up on supply ramps of 1 us and 100 us, both supply orders

* four copies on their own ramps, whose dc values give the operating point they must reach
vcc_fast_vcc_first vcc_fast_vcc_first 0 dc {vdd} pwl(0 0 0.1u 0 1.1u {vdd})
vdig_fast_vcc_first vdig_fast_vcc_first 0 dc {vdd_dig} pwl(0 0 1.1u 0 2.1u {vdd_dig})
rdig_fast_vcc_first vdig_fast_vcc_first 0 10k
vcc_fast_dig_first vcc_fast_dig_first 0 dc {vdd} pwl(0 0 1.1u 0 2.1u {vdd})
vdig_fast_dig_first vdig_fast_dig_first 0 dc {vdd_dig} pwl(0 0 0.1u 0 1.1u {vdd_dig})
rdig_fast_dig_first vdig_fast_dig_first 0 10k
vcc_slow_vcc_first vcc_slow_vcc_first 0 dc {vdd} pwl(0 0 0.1u 0 100.1u {vdd})
vdig_slow_vcc_first vdig_slow_vcc_first 0 dc {vdd_dig} pwl(0 0 100.1u 0 200.1u {vdd_dig})
rdig_slow_vcc_first vdig_slow_vcc_first 0 10k
vcc_slow_dig_first vcc_slow_dig_first 0 dc {vdd} pwl(0 0 100.1u 0 200.1u {vdd})
vdig_slow_dig_first vdig_slow_dig_first 0 dc {vdd_dig} pwl(0 0 0.1u 0 100.1u {vdd_dig})
rdig_slow_dig_first vdig_slow_dig_first 0 10k

xbias_fast_vcc_first ib_inbuf_fast_vcc_first ib_vga_i_fast_vcc_first ib_vga_q_fast_vcc_first ib_driver_fast_vcc_first vcc_fast_vcc_first 0 bias
vsense_inbuf_fast_vcc_first ib_inbuf_fast_vcc_first sink_inbuf_fast_vcc_first 0
xsink_inbuf_fast_vcc_first sink_inbuf_fast_vcc_first sink_inbuf_fast_vcc_first 0 0 npn13G2 Nx=1
vsense_vga_i_fast_vcc_first ib_vga_i_fast_vcc_first sink_vga_i_fast_vcc_first 0
xsink_vga_i_fast_vcc_first sink_vga_i_fast_vcc_first sink_vga_i_fast_vcc_first 0 0 npn13G2 Nx=1
vsense_vga_q_fast_vcc_first ib_vga_q_fast_vcc_first sink_vga_q_fast_vcc_first 0
xsink_vga_q_fast_vcc_first sink_vga_q_fast_vcc_first sink_vga_q_fast_vcc_first 0 0 npn13G2 Nx=1
vsense_driver_fast_vcc_first ib_driver_fast_vcc_first sink_driver_fast_vcc_first 0
xsink_driver_fast_vcc_first sink_driver_fast_vcc_first sink_driver_fast_vcc_first 0 0 npn13G2 Nx=1

xbias_fast_dig_first ib_inbuf_fast_dig_first ib_vga_i_fast_dig_first ib_vga_q_fast_dig_first ib_driver_fast_dig_first vcc_fast_dig_first 0 bias
vsense_inbuf_fast_dig_first ib_inbuf_fast_dig_first sink_inbuf_fast_dig_first 0
xsink_inbuf_fast_dig_first sink_inbuf_fast_dig_first sink_inbuf_fast_dig_first 0 0 npn13G2 Nx=1
vsense_vga_i_fast_dig_first ib_vga_i_fast_dig_first sink_vga_i_fast_dig_first 0
xsink_vga_i_fast_dig_first sink_vga_i_fast_dig_first sink_vga_i_fast_dig_first 0 0 npn13G2 Nx=1
vsense_vga_q_fast_dig_first ib_vga_q_fast_dig_first sink_vga_q_fast_dig_first 0
xsink_vga_q_fast_dig_first sink_vga_q_fast_dig_first sink_vga_q_fast_dig_first 0 0 npn13G2 Nx=1
vsense_driver_fast_dig_first ib_driver_fast_dig_first sink_driver_fast_dig_first 0
xsink_driver_fast_dig_first sink_driver_fast_dig_first sink_driver_fast_dig_first 0 0 npn13G2 Nx=1

xbias_slow_vcc_first ib_inbuf_slow_vcc_first ib_vga_i_slow_vcc_first ib_vga_q_slow_vcc_first ib_driver_slow_vcc_first vcc_slow_vcc_first 0 bias
vsense_inbuf_slow_vcc_first ib_inbuf_slow_vcc_first sink_inbuf_slow_vcc_first 0
xsink_inbuf_slow_vcc_first sink_inbuf_slow_vcc_first sink_inbuf_slow_vcc_first 0 0 npn13G2 Nx=1
vsense_vga_i_slow_vcc_first ib_vga_i_slow_vcc_first sink_vga_i_slow_vcc_first 0
xsink_vga_i_slow_vcc_first sink_vga_i_slow_vcc_first sink_vga_i_slow_vcc_first 0 0 npn13G2 Nx=1
vsense_vga_q_slow_vcc_first ib_vga_q_slow_vcc_first sink_vga_q_slow_vcc_first 0
xsink_vga_q_slow_vcc_first sink_vga_q_slow_vcc_first sink_vga_q_slow_vcc_first 0 0 npn13G2 Nx=1
vsense_driver_slow_vcc_first ib_driver_slow_vcc_first sink_driver_slow_vcc_first 0
xsink_driver_slow_vcc_first sink_driver_slow_vcc_first sink_driver_slow_vcc_first 0 0 npn13G2 Nx=1

xbias_slow_dig_first ib_inbuf_slow_dig_first ib_vga_i_slow_dig_first ib_vga_q_slow_dig_first ib_driver_slow_dig_first vcc_slow_dig_first 0 bias
vsense_inbuf_slow_dig_first ib_inbuf_slow_dig_first sink_inbuf_slow_dig_first 0
xsink_inbuf_slow_dig_first sink_inbuf_slow_dig_first sink_inbuf_slow_dig_first 0 0 npn13G2 Nx=1
vsense_vga_i_slow_dig_first ib_vga_i_slow_dig_first sink_vga_i_slow_dig_first 0
xsink_vga_i_slow_dig_first sink_vga_i_slow_dig_first sink_vga_i_slow_dig_first 0 0 npn13G2 Nx=1
vsense_vga_q_slow_dig_first ib_vga_q_slow_dig_first sink_vga_q_slow_dig_first 0
xsink_vga_q_slow_dig_first sink_vga_q_slow_dig_first sink_vga_q_slow_dig_first 0 0 npn13G2 Nx=1
vsense_driver_slow_dig_first ib_driver_slow_dig_first sink_driver_slow_dig_first 0
xsink_driver_slow_dig_first sink_driver_slow_dig_first sink_driver_slow_dig_first 0 0 npn13G2 Nx=1

* temperature for the design values
btemp temperature 0 v = temper
rtemp temperature 0 1meg

* gear keeps the HBT self-heating nodes stable while the supplies are at zero
.options method=gear reltol=1e-4

.control
save v(temperature)
foreach copy fast_vcc_first fast_dig_first slow_vcc_first slow_dig_first
  foreach output inbuf vga_i vga_q driver
    save vsense_{$output}_{$copy}#branch
  end
end

* intended currents: the operating point at full supply, which must also sit near the design values
op
set op_plot = $curplot
let good = 0
let ptat = 100e-6*(v(temperature) + 273.15)/300.15
foreach output inbuf vga_i vga_q
  let value_ua = 1e6*vsense_{$output}_fast_vcc_first#branch
  echo "final_{$output}_ua = $&value_ua"
  foreach copy fast_vcc_first fast_dig_first slow_vcc_first slow_dig_first
    let pass = 0
    let pass = abs(vsense_{$output}_{$copy}#branch - ptat) lt 0.3*ptat
    let good = good + pass
  end
end
let value_ua = 1e6*vsense_driver_fast_vcc_first#branch
echo "final_driver_ua = $&value_ua"
foreach copy fast_vcc_first fast_dig_first slow_vcc_first slow_dig_first
  let pass = 0
  let pass = abs(vsense_driver_{$copy}#branch - 200e-6) lt 0.3*200e-6
  let good = good + pass
end
set good_op = "$&good"

* ramps: settling from vcc at 95%, and the final current against the operating point
* A 20 ns step stalls Q1's self-heating node at -40 C as the core turns on, so the step is held at 10 ns.
tran 10n 215u 0 10n
let good = $good_op
let last = length(time) - 1
let settle_worst = 0
set starts = ( 1.05u 2.05u 95.1u 195.1u )
let index = 0
foreach copy fast_vcc_first fast_dig_first slow_vcc_first slow_dig_first
  let index = index + 1
  set start = $starts[$&index]
  foreach output inbuf vga_i vga_q driver
    let current = 0
    let final = 0
    let current = vsense_{$output}_{$copy}#branch
    let final = current[last]
    let outside = abs(current - final) gt 0.02*abs(final)
    let settle = vecmax(time*outside) - $start
    if settle > settle_worst
      let settle_worst = settle
    end
    let intended = {$op_plot}.vsense_{$output}_{$copy}#branch
    let pass = 0
    let pass = abs(final - intended) lt 0.05*abs(intended)
    let good = good + pass
  end
end

* any comparison lost to a failed run counts as a dead start
let bias_start_ok = good eq 32
let settle_us = 1e6*settle_worst
if bias_start_ok = 0
  let settle_us = 1000
end
echo "bias_start_ok = $&bias_start_ok"
echo "settle_us = $&settle_us"
.endc
.end
