* inbuf: input termination and emitter followers
.subckt inbuf inp inn outp outn ibias vcc vss

* termination
xrtermp inp tap vss rppd w=4u l=0.5u $ 50 ohm a side
xrtermn inn tap vss rppd w=4u l=0.5u

* centre tap bias
* The followers at 0.67 mA a unit need about 10 mV more Vbe than the VGA pair, and their
* base current also flows in the top resistor. Their outputs then land at the VGA input level
* of vcc - Vbe - 50 mV.
xrtop vcc tap vss rppd w=1u l=1.69u $ 480 ohm, 53 mV with the followers' base current
xrbottom tap vss vss rppd w=0.5u l=46u $ 23.5 kohm, ratio to the top resistor sets the drop
xctap tap vss cap_cmim w=18u l=18u $ 0.5 pF holds the tap against common-mode pickup

* followers
xqfollowp vcc inp outp vss npn13G2 Nx=10 $ 6.3 mA, largest device for the lowest output impedance
xqfollown vcc inn outn vss npn13G2 Nx=10

* current sinks
* The sinks carry 6.4 mA at typ, 5.9 mA at slow_cold and 5.4 mA at slow_hot. At 2.25 mA (-40 C)
* the polyphase network took 1.6 mA peak at the 1 dB point, and the followers set the compression.
* The reference runs at 400 uA, 0.6 of the sinks' current density, and the copy ratio is set by
* the degeneration, so it moves little with temperature and the sinks' base current takes
* about 10% of the reference instead of 30%.
* The collector resistors keep the sinks below 1.5 V Vce at fast_hot.
xrdropp outp sinkp vss rppd w=8u l=1.9u $ 75 ohm, 0.47 V
xrdropn outn sinkn vss rppd w=8u l=1.9u
xqsinkp sinkp ibias emitp vss npn13G2 Nx=10 $ 6.3 mA
xqsinkn sinkn ibias emitn vss npn13G2 Nx=10
xrdegenp emitp vss vss rppd w=20u l=0.67u $ 11.5 ohm, 74 mV
xrdegenn emitn vss vss rppd w=20u l=0.67u

* reference diode
xqref ibias ibias emitref vss npn13G2 Nx=1 $ keeps the ibias pin near 0.9 V
xrdegenref emitref vss vss rppd w=2u l=1.71u $ 250 ohm, 95 mV

.ends inbuf
