* cascode PA driver with lumped L-match
.subckt driver inp inn outp outn ibias vcc vss

* input coupling from the summing load, 0.94 pF (7 ohm at 24 GHz)
xcinp inp basep cap_cmim w=25u l=25u
xcinn inn basen cap_cmim w=25u l=25u

* base feed, 1 kohm keeps the summing node lightly loaded
xrbp vb basep vss rppd w=1u l=3.7u
xrbn vb basen vss rppd w=1u l=3.7u

* input shunt inductor, 1 nH across the bases
* It tunes out most of the pair's input capacitance, which the 90 ohm summing load would
* otherwise see at 24 GHz, and peaks near 19 GHz. The bases share one DC level, so the
* inductor carries no DC.
xlin basep basen inductor_q10 l=1n

* gain pair, 5 mA each (0.63 mA per emitter unit)
xq1 colp basep tail vss npn13G2 Nx=8
xq2 coln basen tail vss npn13G2 Nx=8

* The pair has no added degeneration beyond the 3.6 ohm emitter resistance of an Nx=8 device.
* Nx=8 gives the most gain from the summing node: Nx=6 and Nx=16 lose more in the summing load
* or in the emitter resistance than they gain elsewhere.

* cascode, Nx=4 at 1.25 mA a unit keeps fT high with half the collector capacitance of Nx=8
* Its base is fed from vcc through a small stopper. Vce is then Vbe plus the collector swing,
* 0.1 V less than with the base below vcc, and the base-collector junction still stays
* short of conduction at the 1 dB point.
xq3 drainp cas colp vss npn13G2 Nx=4
xq4 drainn cas coln vss npn13G2 Nx=4

* tail mirror, 1:50 from ib_driver
* ib_driver rises about 0.15% a degree, so the tail is 9% below the flat value at -40 C and
* 9% above it at 85 C. The cold end holds the cascode swing at ff, the hot end the gain at ss.
* L = 1 um limits the channel-length error of the copy while the tail moves from 0.7 V (slow_cold) to 1.2 V (fast_hot).
xm1 ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=1.36p pd=10.7u ps=10.7u
xm2 tail ibias vss vss sg13_lv_nmos w=400u l=1u ng=80 ad=68p as=68p pd=534u ps=534u

* cascode base
xrcas vcc cas vss rppd w=10u l=0.7u $ about 20 ohm base stopper, under 1 mV of drop
xccas cas vss cap_cmim w=40u l=40u

* pair bases 0.2 V above the pair collectors
* The replica carries about 0.8 mA in Nx=1, near the cascode's current density, and the divider takes 0.23 of its Vbe.
xq5 vcc vcc replica vss npn13G2 Nx=1
xrtop vcc vb vss rppd w=1u l=12u
xrbot vb replica vss rppd w=1u l=3.4u
xcvb vb vss cap_cmim w=20u l=20u

* replica current, 1 mA (1:5)
xm3 sink ibias vss vss sg13_lv_nmos w=40u l=1u ng=8 ad=6.8p as=6.8p pd=53.4u ps=53.4u

* drops 0.6 V so the replica sink stays within the LV drain rating at 2.625 V
xrdrop replica sink vss rppd w=1u l=2.2u

* collector feed and low-pass L-match, about 105 ohm a side at the collector
* The series inductor sets the transformation, so the collector load no longer
* follows the MIM corner; the old series-C match gave 104 ohm at wcs and 123 ohm at bcs.
* The tank is tuned just above the band at the wcs corner, where the gain is short,
* and further above it at bcs, which keeps the swing down where Vce is highest.
xlfp vcc drainp inductor_q10 l=1n
xlfn vcc drainn inductor_q10 l=1n
xcxp drainp vss cap_cmim w=5.8u l=5.8u $ 51 fF tunes the collector
xcxn drainn vss cap_cmim w=5.8u l=5.8u
xlsp drainp serp inductor_q10 l=490p
xlsn drainn sern inductor_q10 l=490p
xcbp serp outp cap_cmim w=25u l=25u $ 0.94 pF DC block, 7 ohm
xcbn sern outn cap_cmim w=25u l=25u

* common-mode trap at the second harmonic
* The second harmonic of the collector current is common mode, and the common mode
* sees about 140 ohm at 48 GHz without the trap. The two 20 fF capacitors and 270 pH
* resonate at 48 GHz for the common mode only. For the signal their middle is a
* virtual ground, so they are part of the tuning capacitance.
xcshp drainp trap cap_cmim w=3.6u l=3.6u
xcshn drainn trap cap_cmim w=3.6u l=3.6u
xltrap trap vss inductor_q10 l=270p
.ends driver
