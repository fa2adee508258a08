* Photodiode bench models: N-well/P-substrate diode of 7.6 pF, 0.1 A/W, 113 MHz pole

* light, lref: a control voltage whose volts are the photocurrent in amperes. The
* pole is referred to ground, so that the 1 Ohm in the substrate return adds no error.
.subckt photodiode k a light lref
gin 0 fpole light lref 1
rpole fpole 0 1 noisy=0
cpole fpole 0 1.4085n
* 1 Ohm and 1.4085 nF: the 113 MHz pole, noiseless so that .noise sees only the receiver
gph k a fpole 0 1
cj k a 7.6p
rsh k a 1g
.ends photodiode

* matched dark dummy
.subckt photodiode_dark k a
cj k a 7.6p
rsh k a 1g
.ends photodiode_dark
