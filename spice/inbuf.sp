* inbuf: input termination and emitter followers
.subckt inbuf inp inn outp outn ibias vcc vss

* termination
xrtermp inp tap vss rppd w=4u l=0.5u $ 50 ohm a side
xrtermn inn tap vss rppd w=4u l=0.5u

* centre tap bias
* The tap sits 75 mV below vcc because the Nx = 10 followers need 25 mV less Vbe than the VGA pair.
* Their outputs then land at the VGA input level of vcc - Vbe - 50 mV.
xrtop vcc tap vss rppd w=1u l=2.59u $ 740 ohm, 75 mV at 100 uA
xrbottom tap vss vss rppd w=0.5u l=46u $ 23.5 kohm, ratio to the top resistor sets the drop
xctap tap vss cap_cmim w=18u l=18u $ 0.5 pF holds the tap against common-mode pickup

* followers
xqfollowp vcc inp outp vss npn13G2 Nx=10 $ 6.4 mA, largest device for the lowest output impedance
xqfollown vcc inn outn vss npn13G2 Nx=10

* current sinks
* The followers run at 6.4 mA at 27 C. At 3.2 mA the sinks fell to 2.25 mA at -40 C,
* the polyphase network took 1.6 mA peak at the 1 dB point, and the followers
* set the compression there (0.67 of the 1 dB).
* The collector resistors keep the sinks below 1.5 V Vce at fast_hot.
xrdropp outp sinkp vss rppd w=8u l=1.27u $ 50 ohm, 0.32 V
xrdropn outn sinkn vss rppd w=8u l=1.27u
xqsinkp sinkp ibias emitp vss npn13G2 Nx=10 $ 6.4 mA
xqsinkn sinkn ibias emitn vss npn13G2 Nx=10
xrdegenp emitp vss vss rppd w=20u l=0.58u $ 11 ohm, about 64:1 with the 1.2 kohm reference
xrdegenn emitn vss vss rppd w=20u l=0.58u

* reference diode
xqref ibias ibias emitref vss npn13G2 Nx=1 $ keeps the ibias pin near 0.9 V
xrdegenref emitref vss vss rppd w=1u l=4.4u $ 1.2 kohm

.ends inbuf
