* vga: steered-tail Gilbert VGA, sign on the quad, 7-bit magnitude DAC
.subckt vga inp inn outp outn sign mag0 mag1 mag2 mag3 mag4 mag5 mag6 gtrim0 gtrim1 gtrim2 iref vcc vdd_dig vss

* quad, polarity set by which base pair sits high
xq1 outn qb0 ca vss npn13G2 Nx=2  ; 1.9 mA when on, small collector-substrate load
xq2 outp qb1 ca vss npn13G2 Nx=2
xq3 outp qb0 cb vss npn13G2 Nx=2
xq4 outn qb1 cb vss npn13G2 Nx=2

* signal pair
xs1 ca inp ts vss npn13G2 Nx=4  ; 1.9 mA each at full scale, less compression than Nx=2
xs2 cb inn ts vss npn13G2 Nx=4

* crossed neutralisation, same size as the signal pair
* They run on a 2 uA tail only to keep the self-heating model away from zero current.
xn1 ca inn tx vss npn13G2 Nx=4
xn2 cb inp tx vss npn13G2 Nx=4

* dummy pairs, each on its own tail and tied at the collector
xda1 ca inp tda vss npn13G2 Nx=2  ; half size, half current
xda2 ca inn tda vss npn13G2 Nx=2
xdb1 cb inp tdb vss npn13G2 Nx=2
xdb2 cb inn tdb vss npn13G2 Nx=2

* reference diode, widened by gtrim
* Every mirror device is made of 1.4 um fingers, since wide single fingers
* of this NMOS carry up to 50% more current per micron near threshold.
* A set gtrim bit removes diode width, so the DAC current and the gain rise with the code.
* The trim fingers are 2 um long, so a trim unit is about 1.2 diode fingers and 0.45 dB of gain.
xmref iref iref vss vss sg13_lv_nmos w=14u l=1u ng=10 ad=4.76p as=4.76p pd=28.68u ps=28.68u  ; 10 fingers
xmtrim0 iref iref gsrc0 vss sg13_lv_nmos w=2.8u l=2u ng=2 ad=0.952p as=0.952p pd=6.28u ps=6.28u  ; 2 fingers
xmtsw0 gsrc0 gt0b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; switch in the source, full gate drive
xmtrim1 iref iref gsrc1 vss sg13_lv_nmos w=5.6u l=2u ng=4 ad=1.904p as=1.904p pd=11.88u ps=11.88u  ; 4 fingers
xmtsw1 gsrc1 gt1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; switch in the source, full gate drive
xmtrim2 iref iref gsrc2 vss sg13_lv_nmos w=11.2u l=2u ng=8 ad=3.808p as=3.808p pd=23.08u ps=23.08u  ; 8 fingers
xmtsw2 gsrc2 gt2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; switch in the source, full gate drive
xcref iref vss cap_cmim w=60u l=60u  ; 5 pF beside the 9 pF of source gates, placed over the DAC

* control inverters on vdd_dig
* The sign stages are wide because each drives a 40 um HV base switch, about 70 fF of gate when on.
xsgip sgb sign vdd_dig vdd_dig sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; drives an HV gate
xsgin sgb sign vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsgtp sgt sgb vdd_dig vdd_dig sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xsgtn sgt sgb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* magnitude switch drivers
* The last stages pull up about three times harder than they pull down, so a switch gate
* rises before its partner falls. A bit source with both switches off pulls its drain to
* ground and kicks the gate line through Cgd. On bits 4 to 6 the dummy gate follows the
* signal gate. Every stage is sized for the drawn core, where each stage output carries 10 to
* 20 fF of wiring; at slow_cold the drivers are most of the delay from a word to the switches.
xm0ip m0b mag0 vdd_dig vdd_dig sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm0in m0b mag0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm0tp m0t m0b vdd_dig vdd_dig sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm0tn m0t m0b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm1ip m1b mag1 vdd_dig vdd_dig sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1in m1b mag1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm1tp m1t m1b vdd_dig vdd_dig sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm1tn m1t m1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2ip m2b mag2 vdd_dig vdd_dig sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2in m2b mag2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2tp m2t m2b vdd_dig vdd_dig sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm2tn m2t m2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3ip m3b mag3 vdd_dig vdd_dig sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3in m3b mag3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3tp m3t m3b vdd_dig vdd_dig sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm3tn m3t m3b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4ip m4a mag4 vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4in m4a mag4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm4tp m4t m4a vdd_dig vdd_dig sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm4tn m4t m4a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4bp m4b m4t vdd_dig vdd_dig sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm4bn m4b m4t vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm5ip m5a mag5 vdd_dig vdd_dig sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm5in m5a mag5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm5tp m5t m5a vdd_dig vdd_dig sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xm5tn m5t m5a vss vss sg13_lv_nmos w=3.9u l=0.13u ng=1 ad=1.326p as=1.326p pd=8.48u ps=8.48u
xm5bp m5b m5t vdd_dig vdd_dig sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xm5bn m5b m5t vss vss sg13_lv_nmos w=3.9u l=0.13u ng=1 ad=1.326p as=1.326p pd=8.48u ps=8.48u
xm6ip m6a mag6 vdd_dig vdd_dig sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm6in m6a mag6 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6tp m6t m6a vdd_dig vdd_dig sg13_lv_pmos w=24u l=0.13u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xm6tn m6t m6a vss vss sg13_lv_nmos w=7.8u l=0.13u ng=1 ad=2.652p as=2.652p pd=16.28u ps=16.28u
xm6bp m6b m6t vdd_dig vdd_dig sg13_lv_pmos w=24u l=0.13u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xm6bn m6b m6t vss vss sg13_lv_nmos w=7.8u l=0.13u ng=1 ad=2.652p as=2.652p pd=16.28u ps=16.28u
xgt0ip gt0b gtrim0 vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgt0in gt0b gtrim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgt1ip gt1b gtrim1 vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgt1in gt1b gtrim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgt2ip gt2b gtrim2 vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgt2in gt2b gtrim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* magnitude DAC
* Every bit is two half-weight sources. A set bit sends both to the signal tail,
* and a clear bit sends each to its own dummy tail. Switch widths follow the weights,
* so every switch runs at one current density and acts as a cascode when it conducts.
xmsrc0a s0a iref vss vss sg13_lv_nmos w=2.8u l=1u ng=2 ad=0.952p as=0.952p pd=6.28u ps=6.28u  ; 15 uA
xmon0a ts m0t s0a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff0a tda m0b s0a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsrc0b s0b iref vss vss sg13_lv_nmos w=2.8u l=1u ng=2 ad=0.952p as=0.952p pd=6.28u ps=6.28u
xmon0b ts m0t s0b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff0b tdb m0b s0b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsrc1a s1a iref vss vss sg13_lv_nmos w=5.6u l=1u ng=4 ad=1.904p as=1.904p pd=11.88u ps=11.88u  ; 30 uA
xmon1a ts m1t s1a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmoff1a tda m1b s1a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmsrc1b s1b iref vss vss sg13_lv_nmos w=5.6u l=1u ng=4 ad=1.904p as=1.904p pd=11.88u ps=11.88u
xmon1b ts m1t s1b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmoff1b tdb m1b s1b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmsrc2a s2a iref vss vss sg13_lv_nmos w=11.2u l=1u ng=8 ad=3.808p as=3.808p pd=23.08u ps=23.08u  ; 60 uA
xmon2a ts m2t s2a vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmoff2a tda m2b s2a vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmsrc2b s2b iref vss vss sg13_lv_nmos w=11.2u l=1u ng=8 ad=3.808p as=3.808p pd=23.08u ps=23.08u
xmon2b ts m2t s2b vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmoff2b tdb m2b s2b vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmsrc3a s3a iref vss vss sg13_lv_nmos w=22.4u l=1u ng=16 ad=7.616p as=7.616p pd=45.48u ps=45.48u  ; 120 uA
xmon3a ts m3t s3a vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmoff3a tda m3b s3a vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmsrc3b s3b iref vss vss sg13_lv_nmos w=22.4u l=1u ng=16 ad=7.616p as=7.616p pd=45.48u ps=45.48u
xmon3b ts m3t s3b vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmoff3b tdb m3b s3b vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmsrc4a s4a iref vss vss sg13_lv_nmos w=44.8u l=1u ng=32 ad=15.23p as=15.23p pd=90.28u ps=90.28u  ; 240 uA
xmon4a ts m4t s4a vss sg13_lv_nmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
xmoff4a tda m4b s4a vss sg13_lv_nmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
xmsrc4b s4b iref vss vss sg13_lv_nmos w=44.8u l=1u ng=32 ad=15.23p as=15.23p pd=90.28u ps=90.28u
xmon4b ts m4t s4b vss sg13_lv_nmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
xmoff4b tdb m4b s4b vss sg13_lv_nmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
xmsrc5a s5a iref vss vss sg13_lv_nmos w=89.6u l=1u ng=64 ad=30.46p as=30.46p pd=179.9u ps=179.9u  ; 480 uA
xmon5a ts m5t s5a vss sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
xmoff5a tda m5b s5a vss sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
xmsrc5b s5b iref vss vss sg13_lv_nmos w=89.6u l=1u ng=64 ad=30.46p as=30.46p pd=179.9u ps=179.9u
xmon5b ts m5t s5b vss sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
xmoff5b tdb m5b s5b vss sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
xmsrc6a s6a iref vss vss sg13_lv_nmos w=179.2u l=1u ng=128 ad=60.93p as=60.93p pd=359.1u ps=359.1u  ; 960 uA
xmon6a ts m6t s6a vss sg13_lv_nmos w=19.2u l=0.13u ng=1 ad=6.528p as=6.528p pd=39.08u ps=39.08u
xmoff6a tda m6b s6a vss sg13_lv_nmos w=19.2u l=0.13u ng=1 ad=6.528p as=6.528p pd=39.08u ps=39.08u
xmsrc6b s6b iref vss vss sg13_lv_nmos w=179.2u l=1u ng=128 ad=60.93p as=60.93p pd=359.1u ps=359.1u
xmon6b ts m6t s6b vss sg13_lv_nmos w=19.2u l=0.13u ng=1 ad=6.528p as=6.528p pd=39.08u ps=39.08u
xmoff6b tdb m6b s6b vss sg13_lv_nmos w=19.2u l=0.13u ng=1 ad=6.528p as=6.528p pd=39.08u ps=39.08u

* trickle tails, about 0.2% of full scale
xmtrs ts iref vss vss sg13_lv_nmos w=1.4u l=1u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  ; 8 uA
xmtra tda iref vss vss sg13_lv_nmos w=1.4u l=1u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
xmtrb tdb iref vss vss sg13_lv_nmos w=1.4u l=1u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
xmcx tx vdd_dig hx vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; tx reaches 1.31 V at fast_hot, so the LV source gets a cascode
xmtrx hx iref vss vss sg13_lv_nmos w=1.4u l=4u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  ; 2 uA

* quad base levels
* The shift current always flows in xrqc, so the on base sits 0.25 V and the off base 0.5 V below vcc.
* Both are PTAT current in rppd, as is the load drop they must track.
xrqc vcc qc vss rppd w=2u l=4.6u  ; 625 ohm
xrq0 qc qb0 vss rppd w=2u l=4.6u  ; 625 ohm, so DAC steps move the base half as far
xrq1 qc qb1 vss rppd w=2u l=4.6u
xcqc qc vcc cap_cmim w=12u l=12u  ; 200 fF, common mode only
xmsh0 qb0 sgt hsh vss sg13_hv_nmos w=40u l=0.45u ng=2 ad=6.8p as=13.6p pd=40.68u ps=81.36u  ; sign 1 pulls the straight pair down
xmsh1 qb1 sgb hsh vss sg13_hv_nmos w=40u l=0.45u ng=2 ad=6.8p as=13.6p pd=40.68u ps=81.36u
xmbsh hsh iref vss vss sg13_lv_nmos w=72.8u l=1u ng=52 ad=24.75p as=24.75p pd=146.9u ps=146.9u  ; 400 uA shift

.ends vga
