vga_code: gain and phase against magnitude code, polarity and gain trim

* supplies
vcc vcc 0 {vdd}
vdig vdig 0 {vdd_dig}
vpin vcc vpin 0

* bias block stand-in, 120 uA PTAT
bref vcc irefa i = 120u*(temper+273.15)/300.15
viref irefa iref 0

* input common mode vcc - Vbe - 0.05 V from a diode and a resistor
xqcm vcc vcc cme 0 npn13G2 Nx=1
rcm cme cm 100
rcmb cm 0 3.2k
ccm cm 0 100p

* polyphase output impedance, 50 ohm a side, with 1 V differential RF
vrfp cm rfp dc 0 ac 0.5
vrfn cm rfn dc 0 ac 0.5 180
rsp rfp inp 50
rsn rfn inn 50

* summing load, driver input, and the other VGA's share of the load current
xrlp vcc loadp 0 rppd w=10u l=3.3u
xrln vcc loadn 0 rppd w=10u l=3.3u
voutp loadp outp 0
voutn loadn outn 0
cdp outp 0 60f
cdn outn 0 60f
bop outp sinkp i = 1.9m*(temper+273.15)/300.15
bon outn sinkn i = 1.9m*(temper+273.15)/300.15
vsinkp sinkp 0 0
vsinkn sinkn 0 0

* controls through 1 kohm
vsign ssign 0 0
rsign ssign sign 1k
vm0 sm0 0 0
vm1 sm1 0 0
vm2 sm2 0 0
vm3 sm3 0 0
vm4 sm4 0 0
vm5 sm5 0 0
vm6 sm6 0 0
rm0 sm0 mag0 1k
rm1 sm1 mag1 1k
rm2 sm2 mag2 1k
rm3 sm3 mag3 1k
rm4 sm4 mag4 1k
rm5 sm5 mag5 1k
rm6 sm6 mag6 1k
vg0 sg0 0 0
vg1 sg1 0 0
vg2 sg2 0 {vdd_dig}
rg0 sg0 gtrim0 1k
rg1 sg1 gtrim1 1k
rg2 sg2 gtrim2 1k

* The VGA is part of the core cell, so its own schematic is included here.
.include $ROOT/spice/vga.sp
xvga inp inn outp outn sign mag0 mag1 mag2 mag3 mag4 mag5 mag6 gtrim0 gtrim1 gtrim2 iref vpin vdig 0 vga

.control
set num_threads=1
save v(rfp) v(rfn) v(inp) v(inn) v(outp) v(outn) v(vdig) v(xvga.ts) i(vpin) i(voutp) i(voutn) i(vsinkp) i(vsinkn)
op
let vd = v(vdig)
set vd = "$&vd"
shell rm -f vga_code.txt vga_gtrim.txt vga_sign.txt

* magnitude sweep at sign 0, gtrim 4
set phmin = 1e9
set phmax = -1e9
set srcmin = 1e9
set srcmax = -1e9
let code = 0
while code < 128
  let level = $vd*(code - 2*floor(code/2))
  alter vm0 dc = $&level
  let level = $vd*(floor(code/2) - 2*floor(code/4))
  alter vm1 dc = $&level
  let level = $vd*(floor(code/4) - 2*floor(code/8))
  alter vm2 dc = $&level
  let level = $vd*(floor(code/8) - 2*floor(code/16))
  alter vm3 dc = $&level
  let level = $vd*(floor(code/16) - 2*floor(code/32))
  alter vm4 dc = $&level
  let level = $vd*(floor(code/32) - 2*floor(code/64))
  alter vm5 dc = $&level
  let level = $vd*floor(code/64)
  alter vm6 dc = $&level
  set codev = "$&code"
  ac lin 1 24.125g 24.125g
  let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
  let gaindb = db(gain)
  let phase = 180/pi*ph(gain)
  let source = 180/pi*ph((v(outp)-v(outn))/(v(rfp)-v(rfn)))
  echo "$codev $&gaindb $&phase" >> vga_code.txt
  if $codev = 0
    set gain0 = "$&gaindb"
  end
  if $codev = 127
    set gain127 = "$&gaindb"
    set phase127 = "$&phase"
  end
  if $codev >= 16
    if phase < $phmin
      set phmin = "$&phase"
    end
    if phase > $phmax
      set phmax = "$&phase"
    end
    if source < $srcmin
      set srcmin = "$&source"
    end
    if source > $srcmax
      set srcmax = "$&source"
    end
  end
  destroy all
  let code = $codev + 1
end

* supply current at full scale, without iref
op
let icc = 1000*(i(vpin) + i(voutp) + i(voutn) - i(vsinkp) - i(vsinkn))
let tail = v(xvga.ts)
set icc = "$&icc"
set tail = "$&tail"
destroy all

* polarity at a few codes
alter vsign dc = $vd
foreach codev 127 64 16 4
  let code = $codev
  let level = $vd*(code - 2*floor(code/2))
  alter vm0 dc = $&level
  let level = $vd*(floor(code/2) - 2*floor(code/4))
  alter vm1 dc = $&level
  let level = $vd*(floor(code/4) - 2*floor(code/8))
  alter vm2 dc = $&level
  let level = $vd*(floor(code/8) - 2*floor(code/16))
  alter vm3 dc = $&level
  let level = $vd*(floor(code/16) - 2*floor(code/32))
  alter vm4 dc = $&level
  let level = $vd*(floor(code/32) - 2*floor(code/64))
  alter vm5 dc = $&level
  let level = $vd*floor(code/64)
  alter vm6 dc = $&level
  ac lin 1 24.125g 24.125g
  let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
  let gaindb = db(gain)
  let phase = 180/pi*ph(gain)
  echo "$codev $&gaindb $&phase" >> vga_sign.txt
  if $codev = 127
    set sgain127 = "$&gaindb"
    set sphase127 = "$&phase"
  end
  destroy all
end
alter vsign dc = 0

* gain trim at full scale
alter vm0 dc = $vd
alter vm1 dc = $vd
alter vm2 dc = $vd
alter vm3 dc = $vd
alter vm4 dc = $vd
alter vm5 dc = $vd
alter vm6 dc = $vd
foreach trim 4 0 1 2 3 5 6 7
  let code = $trim
  let level = $vd*(code - 2*floor(code/2))
  alter vg0 dc = $&level
  let level = $vd*(floor(code/2) - 2*floor(code/4))
  alter vg1 dc = $&level
  let level = $vd*floor(code/4)
  alter vg2 dc = $&level
  ac lin 1 24.125g 24.125g
  let gaindb = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  if $trim = 4
    set gtrim4 = "$&gaindb"
  end
  let relative = gaindb - $gtrim4
  echo "$trim $&relative" >> vga_gtrim.txt
  if $trim = 0
    set gtrimlow = "$&relative"
  end
  if $trim = 7
    set gtrimhigh = "$&relative"
  end
  destroy all
end

* figures
let null = $gain0 - $gain127
let span = $phmax - $phmin
let srcspan = $srcmax - $srcmin
let polarity = $sphase127 - $phase127
let polarity = polarity - 360*floor((polarity + 180)/360)
echo "vga_gain_fs_db = $gain127"
echo "vga_phase_fs_deg = $phase127"
echo "vga_null_db = $&null"
echo "vga_phase_span_deg = $&span"
echo "vga_phase_span_source_deg = $&srcspan"
echo "vga_sign_gain_db = $sgain127"
echo "vga_sign_phase_deg = $&polarity"
echo "gtrim_low_db = $gtrimlow"
echo "gtrim_high_db = $gtrimhigh"
echo "vga_icc_ma = $icc"
echo "vga_tail_v = $tail"
.endc
.end
