driver_ac: driver gain, output match and compression at 24.125 GHz

vcc vcc 0 {vdd}
vdrv vccdrv 0 {vdd}
vdig vdig 0 {vdd_dig}

* driver reference as from the bias block, 200 uA at 27 C rising 0.15% a degree
bib vcc ibias i = 200u*(1 + 0.0015*(temper - 27))

* summing load stand-in: 90 ohm a side carrying 4 mA, the VGA output current as a Norton source
xrsp vcc sump 0 rppd w=4u l=1.12u
xrsn vcc sumn 0 rppd w=4u l=1.12u
iinp sump 0 dc 4m ac 0.5 sin(4m 0.1m 24.125g)
iinn sumn 0 dc 4m ac 0.5 180 sin(4m -0.1m 24.125g)

xdut sump sumn outp outn ibias vccdrv 0 driver

* 100 ohm differential load, the ac sources drive it for the output match
rlp outp loadp 50
vlp loadp 0 dc 0 ac 0
rln outn loadn 50
vln loadn 0 dc 0 ac 0 180

.control
save v(sump) v(sumn) v(outp) v(outn) v(loadp) vdrv#branch
save v(xdut.tail) v(xdut.colp) v(xdut.coln)
save v(xdut.drainp) v(xdut.drainn) v(vccdrv) v(xdut.replica)

op
let tail_v = v(xdut.tail)
let driver_icc_ma = -1000*vdrv#branch
echo "tail_v = $&tail_v"
echo "driver_icc_ma = $&driver_icc_ma"

* gain from the summing node, worst of the band edges and centre
ac lin 3 24.0g 24.25g
let gain = db(v(outp,outn)/v(sump,sumn))
let driver_gain_db = vecmin(gain)
echo "driver_gain_db = $&driver_gain_db"

* output match with the input current source quiet
alter iinp acmag=0
alter iinn acmag=0
alter vlp acmag=0.5
alter vln acmag=0.5
ac lin 3 24.0g 24.25g
let iload = (v(loadp) - v(outp))/50
let zout = v(outp,outn)/iload
let s22 = db((zout - 100)/(zout + 100))
let driver_s22_db = vecmax(s22)
echo "driver_s22_db = $&driver_s22_db"

* compression: 40 periods of 41.45 ps at 32 steps each, the last 16 go to a one-bin DFT
set in_list = ( )
set out_list = ( )
echo "pin_dbm pout_dbm phase_deg" > driver_ampm.txt
foreach amplitude 0.05m 0.1m 0.2m 0.4m 0.6m 0.8m 1.1m 1.6m 2.2m
  alter @iinp[sin] = [ 4m $amplitude 24.125g ]
  alter @iinn[sin] = [ 4m -$amplitude 24.125g ]
  tran 1.29534p 1.658035n 0 1.29534p
  let vce = v(xdut.colp) - v(xdut.tail)
  let vce = vce + (v(xdut.coln) - v(xdut.tail) - vce)*(v(xdut.coln) - v(xdut.tail) gt vce)
  let vce = vce + (v(xdut.drainp) - v(xdut.colp) - vce)*(v(xdut.drainp) - v(xdut.colp) gt vce)
  let vce = vce + (v(xdut.drainn) - v(xdut.coln) - vce)*(v(xdut.drainn) - v(xdut.coln) gt vce)
  let vce = vce + (v(vccdrv) - v(xdut.replica) - vce)*(v(vccdrv) - v(xdut.replica) gt vce)
  let vce_max_v = vecmax(vce)
  set vce_text = "$&vce_max_v"
  linearize v(sump) v(sumn) v(outp) v(outn)
  let window = time[768,1279]
  let vin = v(sump)[768,1279] - v(sumn)[768,1279]
  let vout = v(outp)[768,1279] - v(outn)[768,1279]
  let zin = 2*mean(vin*cos(1.5158184e11*window)) - 2*j(mean(vin*sin(1.5158184e11*window)))
  let zo = 2*mean(vout*cos(1.5158184e11*window)) - 2*j(mean(vout*sin(1.5158184e11*window)))
  let pin = 10*log10(mag(zin)^2/200/1e-3)
  let pout = 10*log10(mag(zo)^2/200/1e-3)
  let phase = 180/pi*ph(zo/zin)
  echo "$&pin $&pout $&phase" >> driver_ampm.txt
  let amplitude_in = mag(zin)
  let amplitude_out = mag(zo)
  set in_list = ( $in_list $&amplitude_in )
  set out_list = ( $out_list $&amplitude_out )
end
echo "vce_max_v = $vce_text"

* 1 dB point by interpolation between levels
compose amplitude_in values $in_list
compose amplitude_out values $out_list
let pin_dbm = 10*log10(amplitude_in^2/200/1e-3)
let pout_dbm = 10*log10(amplitude_out^2/200/1e-3)
let compression = (pout_dbm[0] - pin_dbm[0]) - (pout_dbm - pin_dbm)
let op1db_dbm = -99
let level = 1
while level < length(compression)
  if compression[level] >= 1
    let below = level - 1
    let fraction = (1 - compression[below])/(compression[level] - compression[below])
    let op1db_dbm = pout_dbm[below] + fraction*(pout_dbm[level] - pout_dbm[below])
    break
  end
  let level = level + 1
end
echo "op1db_dbm = $&op1db_dbm"
let compression_max_db = vecmax(compression)
echo "compression_max_db = $&compression_max_db"
.endc
.end
