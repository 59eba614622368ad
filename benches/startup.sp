startup: bias start-up on supply ramps of 1 us and 100 us, both supply orders

* two copies, vcc first and vdd_dig first; the dc values give the operating point they must reach
vcc_vcc_first vcc_vcc_first 0 dc {vdd} pwl(0 0 0.1u 0 1.1u {vdd})
vdig_vcc_first vdig_vcc_first 0 dc {vdd_dig} pwl(0 0 1.1u 0 2.1u {vdd_dig})
rdig_vcc_first vdig_vcc_first 0 10k
vcc_dig_first vcc_dig_first 0 dc {vdd} pwl(0 0 1.1u 0 2.1u {vdd})
vdig_dig_first vdig_dig_first 0 dc {vdd_dig} pwl(0 0 0.1u 0 1.1u {vdd_dig})
rdig_dig_first vdig_dig_first 0 10k

* each copy is the bias with its real loads: input buffer, core at full scale and driver
.subckt loaded vcc vdig vss
xbias ib_inbuf ib_vga_i ib_vga_q ib_driver vcc vss bias
vsense_inbuf ib_inbuf load_inbuf 0
vsense_vga_i ib_vga_i load_vga_i 0
vsense_vga_q ib_vga_q load_vga_q 0
vsense_driver ib_driver load_driver 0
xinbuf rf_p rf_n buf_p buf_n load_inbuf vcc vss inbuf
xcore buf_p buf_n sum_p sum_n vss vdig vdig vdig vdig vdig vdig vdig
+ vss vdig vdig vdig vdig vdig vdig vdig vss vss vss vdig vss vss vdig
+ load_vga_i load_vga_q vcc vdig vss core
xdriver sum_p sum_n out_p out_n load_driver vcc vss driver
rload out_p out_n 100
.ends loaded

xvcc_first vcc_vcc_first vdig_vcc_first 0 loaded
xdig_first vcc_dig_first vdig_dig_first 0 loaded

* temperature for the design values
btemp temperature 0 v = temper
rtemp temperature 0 1meg

* gear keeps the HBT self-heating nodes stable while the supplies are at zero
.options method=gear reltol=1e-4

.control
save v(temperature) v(vcc_vcc_first) v(vdig_vcc_first)
foreach copy vcc_first dig_first
  foreach output inbuf vga_i vga_q driver
    save v.x{$copy}.vsense_{$output}#branch
  end
end

* intended currents: the operating point at full supply, which must also sit near the design values
* The plain Newton attempt runs first here (optran's first entry overrides noopiter). With the
* driver's input inductor, gmin and source stepping alone found no operating point at slow_hot.
optran 1 1 1 1n 10n 0
op
set op_plot = $curplot
let vdd_full = v(vcc_vcc_first)
let vdig_full = v(vdig_vcc_first)
set vdd_full = "$&vdd_full"
set vdig_full = "$&vdig_full"
let good = 0
let ptat = 120e-6*(v(temperature) + 273.15)/300.15
foreach output vga_i vga_q
  let value_ua = 1e6*v.xvcc_first.vsense_{$output}#branch
  echo "final_{$output}_ua = $&value_ua"
  foreach copy vcc_first dig_first
    let pass = 0
    let pass = abs(v.x{$copy}.vsense_{$output}#branch - ptat) lt 0.3*ptat
    let good = good + pass
  end
end
set flat_design = ( 400e-6 200e-6 )
let index = 0
foreach output inbuf driver
  let index = index + 1
  let design = $flat_design[$&index]
  let value_ua = 1e6*v.xvcc_first.vsense_{$output}#branch
  echo "final_{$output}_ua = $&value_ua"
  foreach copy vcc_first dig_first
    let pass = 0
    let pass = abs(v.x{$copy}.vsense_{$output}#branch - design) lt 0.3*design
    let good = good + pass
  end
end

* ramps: settling from vcc at 95%, and the final current against the operating point
* The 1 us ramps run first (ramp 1), then the same copies on 100 us ramps (ramp 2).
* A 20 ns step stalls Q1's self-heating node at -40 C as the core turns on, so the
* fast ramps keep a 10 ns step. The slow ramps take 50 ns, which is 0.05% of a ramp.
* On a slow ramp the bias kicks on near 0.73 V of vcc and the input buffer's sinks saturate
* within 0.2 us. With the default trtol of 7, Newton sometimes overshot there at ff and -40 C
* and drove the self-heating nodes of a follower and its sink to NaN, which stopped the run.
* The slow ramps therefore run with trtol=3, which shortens the step only where the waveforms
* bend. With the planted start-up fault the fast ramp at fast_hot also stopped with "timestep
* too small", on a PTAT core device, so the fast ramps run with trtol=5; trtol=3 there made
* the faulted bias at typ run past the bench's time-out.
* Every supply is at zero when a ramp starts, so both transients start from zero (uic). The
* operating point at zero supply stalled the HBT self-heating model at ss and -40 C.
set good_now = "$&good"
set settle_now = 0
option trtol=5
foreach ramp 1 2
  if $ramp = 2
    alter @vcc_vcc_first[pwl] = [ 0 0 0.1u 0 100.1u $vdd_full ]
    alter @vdig_vcc_first[pwl] = [ 0 0 100.1u 0 200.1u $vdig_full ]
    alter @vcc_dig_first[pwl] = [ 0 0 100.1u 0 200.1u $vdd_full ]
    alter @vdig_dig_first[pwl] = [ 0 0 0.1u 0 100.1u $vdig_full ]
    option trtol=3
    tran 50n 215u 0 50n uic
    set starts = ( 95.1u 195.1u )
  else
    tran 10n 8u 0 10n uic
    set starts = ( 1.05u 2.05u )
  end
  let good = $good_now
  let settle_worst = $settle_now
  let last = length(time) - 1
  let index = 0
  foreach copy vcc_first dig_first
    let index = index + 1
    set start = $starts[$&index]
    foreach output inbuf vga_i vga_q driver
      let current = 0
      let final = 0
      let current = v.x{$copy}.vsense_{$output}#branch
      let final = current[last]
      let outside = abs(current - final) gt 0.02*abs(final)
      let settle = vecmax(time*outside) - $start
      if settle > settle_worst
        let settle_worst = settle
      end
      let intended = {$op_plot}.v.x{$copy}.vsense_{$output}#branch
      let pass = 0
      let pass = abs(final - intended) lt 0.05*abs(intended)
      let good = good + pass
      if pass = 0
        let final_ua = 1e6*final
        let intended_ua = 1e6*intended
        echo "# ramp $ramp copy $copy: $output ends at $&final_ua uA against $&intended_ua uA"
      end
    end
  end
  set good_now = "$&good"
  set settle_now = "$&settle_worst"
end

* any comparison lost to a failed run counts as a dead start
let bias_start_ok = good eq 24
let settle_us = 1e6*settle_worst
if bias_start_ok = 0
  let settle_us = 1000
end
echo "bias_start_ok = $&bias_start_ok"
echo "settle_us = $&settle_us"
.endc
.end
