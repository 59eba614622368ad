polyphase_trim: inbuf and polyphase network against the phase trim code

* supplies
vsupply vcc 0 {vdd}
vsense vcc inbuf_vcc 0
vdigital vdig 0 {vdd_dig}

* bias stand-ins: 400 uA flat for the input buffer, 120 uA PTAT for the VGAs
bbias vcc ibias i = 400u

* 100 ohm differential source, AC-coupled outside the macro
vsourcep sourcep 0 dc 0 ac 0.5
vsourcen sourcen 0 dc 0 ac 0.5 180
rsourcep sourcep feedp 50
rsourcen sourcen feedn 50
cblockp feedp rfp 10p
cblockn feedn rfn 10p

* the polyphase network and the VGAs are not cells of their own, so their schematics are included here
.include $ROOT/spice/polyphase.sp
.include $ROOT/spice/vga.sp

xinbuf rfp rfn bufp bufn ibias inbuf_vcc 0 inbuf
xpolyphase bufp bufn ip in qp qn ptrim0 ptrim1 ptrim2 ptrim3 vdig 0 polyphase

* trim code
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
rcode0 code0 ptrim0 1k
rcode1 code1 ptrim1 1k
rcode2 code2 ptrim2 1k
rcode3 code3 ptrim3 1k

* VGAs at full scale, gain trim at code 4, into the shared summing load
bref_i vcc iref_i i = 120u*(1+(temper-27)/300)
bref_q vcc iref_q i = 120u*(1+(temper-27)/300)
rhigh vdig high 1k
rlow low 0 1k
xvga_i ip in outp outn low high high high high high high high low low high iref_i vcc vdig 0 vga
xvga_q qp qn outp outn low high high high high high high high low low high iref_q vcc vdig 0 vga
xloadp vcc outp 0 rppd w=8u l=2.45u
xloadn vcc outn 0 rppd w=8u l=2.45u

* wire load estimates, as in the core
* Each output carries 42 fF in all, of which 14 fF sit in its bank's wiring below.
cwire_ip ip 0 28f
cwire_in in 0 28f
cwire_qp qp 0 28f
cwire_qn qn 0 28f
cwire_outp outp 0 29f
cwire_outn outn 0 29f
xwire_ip ip xpolyphase.mid4 xpolyphase.ips0 xpolyphase.ipd0 xpolyphase.ipg0 xpolyphase.ips1 xpolyphase.ipd1 xpolyphase.ipg1 xpolyphase.ips2 xpolyphase.ipd2 xpolyphase.ipg2 xpolyphase.ips3 xpolyphase.ipd3 xpolyphase.ipg3 0 bank_wiring
xwire_in in xpolyphase.mid2 xpolyphase.ins0 xpolyphase.ind0 xpolyphase.ing0 xpolyphase.ins1 xpolyphase.ind1 xpolyphase.ing1 xpolyphase.ins2 xpolyphase.ind2 xpolyphase.ing2 xpolyphase.ins3 xpolyphase.ind3 xpolyphase.ing3 0 bank_wiring
xwire_qp qp xpolyphase.mid1 xpolyphase.qps0 xpolyphase.qpd0 xpolyphase.qpg0 xpolyphase.qps1 xpolyphase.qpd1 xpolyphase.qpg1 xpolyphase.qps2 xpolyphase.qpd2 xpolyphase.qpg2 xpolyphase.qps3 xpolyphase.qpd3 xpolyphase.qpg3 0 bank_wiring
xwire_qn qn xpolyphase.mid3 xpolyphase.qns0 xpolyphase.qnd0 xpolyphase.qng0 xpolyphase.qns1 xpolyphase.qnd1 xpolyphase.qng1 xpolyphase.qns2 xpolyphase.qnd2 xpolyphase.qng2 xpolyphase.qns3 xpolyphase.qnd3 xpolyphase.qng3 0 bank_wiring

* wiring of one arm's trim bank, from the extracted core (ip arm, 0.45 fF and up)
* The open switches, the lines of neighbouring bits and the inner nodes take a large part of each
* step, so the bank's steps only show with this wiring in place.
.subckt bank_wiring out mid s0 d0 g0 s1 d1 g1 s2 d2 g2 s3 d3 g3 vss
cd0_d1 d0 d1 0.6f
cd0_d2 d0 d2 0.7f
cd0_g0 d0 g0 2.7f
cd0_mid d0 mid 0.5f
cd0_out d0 out 1.8f
cd0_s0 d0 s0 2.5f
cd0_s1 d0 s1 2.5f
cd0_vss d0 vss 3.1f
cd3_g0 d3 g0 0.6f
cg0_g1 g0 g1 3.5f
cg0_out g0 out 0.7f
cg0_s0 g0 s0 1.1f
cg0_vss g0 vss 2.4f
cmid_s0 mid s0 3.1f
cout_s0 out s0 0.5f
cs0_s1 s0 s1 0.5f
cs0_s2 s0 s2 0.8f
cs0_vss s0 vss 4.5f
cd1_d3 d1 d3 0.5f
cd1_g1 d1 g1 2.6f
cd1_mid d1 mid 0.5f
cd1_out d1 out 1.8f
cd1_s1 d1 s1 4.0f
cd1_s2 d1 s2 4.0f
cd1_vss d1 vss 3.0f
cg1_g2 g1 g2 2.8f
cg1_out g1 out 0.5f
cg1_s1 g1 s1 1.0f
cg1_vss g1 vss 2.1f
cmid_s1 mid s1 4.2f
cout_s1 out s1 0.6f
cs1_s3 s1 s3 0.9f
cs1_vss s1 vss 3.6f
cd2_d3 d2 d3 0.9f
cd2_g2 d2 g2 2.7f
cd2_out d2 out 3.1f
cd2_s2 d2 s2 6.1f
cd2_s3 d2 s3 4.5f
cd2_vss d2 vss 3.5f
cg2_g3 g2 g3 2.1f
cg2_out g2 out 0.5f
cg2_s2 g2 s2 0.7f
cg2_vss g2 vss 2.5f
cmid_s2 mid s2 5.1f
cout_s2 out s2 1.4f
cs2_s3 s2 s3 0.8f
cs2_vss s2 vss 4.8f
cd3_g3 d3 g3 2.6f
cd3_mid d3 mid 0.6f
cd3_out d3 out 2.9f
cd3_s3 d3 s3 6.5f
cd3_vss d3 vss 6.0f
cg3_s3 g3 s3 0.8f
cg3_vss g3 vss 2.7f
cmid_s3 mid s3 6.2f
cs3_vss s3 vss 5.9f
.ends bank_wiring

.control
save v(vcc) v(xinbuf.sinkp) v(xinbuf.emitp) v(rfp) v(rfn) v(feedp) v(feedn) v(sourcep) v(ip) v(in) v(qp) v(qn) v(bufp) v(bufn) i(vsense) v(ibias) v(vdig)

* operating point
op
let inbuf_icc_ma = i(vsense)*1000
let vdigital = v(vdig)
let out_cm = (v(ip)+v(in)+v(qp)+v(qn))/4
let buffer_cm = (v(bufp)+v(bufn))/2
let pin_ibias = v(ibias)
let follower_vce = v(vcc) - v(bufp)
let sink_vce = v(xinbuf.sinkp) - v(xinbuf.emitp)
set operating = $curplot
echo "inbuf_icc_ma = $&inbuf_icc_ma"
echo "out_cm_v = $&out_cm"
echo "buffer_cm_v = $&buffer_cm"
echo "ibias_pin_v = $&pin_ibias"
echo "follower_vce_v = $&follower_vce"
echo "sink_vce_v = $&sink_vce"

* code sweep
setplot new
set results = $curplot
let quad = vector(48)*0
let iq_gain = vector(48)*0
let gain_i = vector(48)*0
let gain_q = vector(48)*0
let frequency = vector(3)*0
let vdigital = {$operating}.vdigital
let inbuf_icc_ma = {$operating}.inbuf_icc_ma
let s11_db = 0
let inbuf_gain_db = 0
echo "code freq_hz quad_deg iq_gain_db gain_db" > polyphase_trim.txt
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let level0 = bit0*vdigital
  let level1 = bit1*vdigital
  let level2 = bit2*vdigital
  let level3 = bit3*vdigital
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  ac lin 3 24e9 24.25e9
  set sweep = $curplot
  let vi = v(ip)-v(in)
  let vq = v(qp)-v(qn)
  let vin = v(rfp)-v(rfn)
  let quad_now = ph(vq/vi)*180/pi - 90
  let iq_now = db(vq/vi)
  let gi_now = db(vi/vin)
  let gq_now = db(vq/vin)
  let f_now = real(frequency)
  let zin = vin/((v(sourcep)-v(feedp))/50)
  let s11_now = db((zin-100)/(zin+100))
  let gbuf_now = db((v(bufp)-v(bufn))/vin)
  setplot $results
  let index = 0
  while index < 3
    let slot = 3*code + index
    let quad[slot] = {$sweep}.quad_now[index]
    let iq_gain[slot] = {$sweep}.iq_now[index]
    let gain_i[slot] = {$sweep}.gi_now[index]
    let gain_q[slot] = {$sweep}.gq_now[index]
    let frequency[index] = {$sweep}.f_now[index]
    let line_code = code
    let line_freq = frequency[index]
    let line_quad = quad[slot]
    let line_iq = iq_gain[slot]
    let line_gain = gain_i[slot]
    echo "$&line_code $&line_freq $&line_quad $&line_iq $&line_gain" >> polyphase_trim.txt
    let index = index + 1
  end
  if code eq 8
    let s11_db = {$sweep}.s11_now[1]
    let inbuf_gain_db = {$sweep}.gbuf_now[1]
  end
  let code = code + 1
end

* figures
* The raw error is the mean of codes 7 and 8, which straddle the trim centre.
let quad_raw_deg = 0
let iq_gain_raw_db = 0
let pp_loss_db = 0
let index = 0
while index < 3
  let quad_mid = (quad[21+index] + quad[24+index])/2
  let iq_mid = (iq_gain[21+index] + iq_gain[24+index])/2
  let gain_mid = (gain_i[21+index] + gain_i[24+index])/2
  if abs(quad_mid) > abs(quad_raw_deg)
    let quad_raw_deg = quad_mid
  end
  if abs(iq_mid) > abs(iq_gain_raw_db)
    let iq_gain_raw_db = iq_mid
  end
  if index eq 0
    let pp_loss_db = gain_mid
  end
  if gain_mid < pp_loss_db
    let pp_loss_db = gain_mid
  end
  let index = index + 1
end
let quad_centre = (quad[22] + quad[25])/2
let ptrim_low_deg = quad[1] - quad_centre
let ptrim_high_deg = quad[46] - quad_centre

* gain change per degree of trim, I and Q pairs
let ptrim_gain_per_deg_db = 0
let ptrim_step_max_deg = 0
let ptrim_step_min_deg = 100
let code = 0
while code < 15
  let index = 0
  while index < 3
    let slot = 3*code + index
    let step = quad[slot+3] - quad[slot]
    let slope_i = abs(gain_i[slot+3] - gain_i[slot])/abs(step)
    let slope_q = abs(gain_q[slot+3] - gain_q[slot])/abs(step)
    if slope_i > ptrim_gain_per_deg_db
      let ptrim_gain_per_deg_db = slope_i
    end
    if slope_q > ptrim_gain_per_deg_db
      let ptrim_gain_per_deg_db = slope_q
    end
    if step > ptrim_step_max_deg
      let ptrim_step_max_deg = step
    end
    if step < ptrim_step_min_deg
      let ptrim_step_min_deg = step
    end
    let index = index + 1
  end
  let code = code + 1
end

echo "quad_raw_deg = $&quad_raw_deg"
echo "iq_gain_raw_db = $&iq_gain_raw_db"
echo "ptrim_low_deg = $&ptrim_low_deg"
echo "ptrim_high_deg = $&ptrim_high_deg"
echo "ptrim_gain_per_deg_db = $&ptrim_gain_per_deg_db"
echo "ptrim_step_min_deg = $&ptrim_step_min_deg"
echo "ptrim_step_max_deg = $&ptrim_step_max_deg"
echo "pp_loss_db = $&pp_loss_db"
echo "inbuf_gain_db = $&inbuf_gain_db"
echo "s11_db = $&s11_db"
echo "inbuf_icc_ma = $&inbuf_icc_ma"
.endc
.end
