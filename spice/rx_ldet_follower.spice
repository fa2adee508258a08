* rx_ldet_follower: one flipped follower of light detect's V-to-I stage

* The feedback sink's gate is a port of its own (fb), tied to drn in rx_ldet, so that the
* ldloop bench can open the follower loop there.
.subckt rx_ldet_follower tap src drn fb pgate enb vdd vss

* data filter on the tap, 6.4 pF against the 65 kOhm tap resistor in the core. It also holds
* the tap against the drn swing that xcasc's gate-drain capacitance couples back, which at
* 3.2 pF left the follower loop 30 deg of margin at ff_cold
xfilt tap vss sky130_fd_pr__cap_mim_m3_1 w=80 l=40

* 4 uA, a copy of the bias diode in rx_ldet_compare, long for output resistance
xsrc drn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* input device and its cascode, large for matching across the two sides
xinp mid tap src src sky130_fd_pr__nfet_01v8_lvt w=120 l=8 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
xcasc drn tap mid src sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=40 ad=174.0 as=174.0 pd=1223.2 ps=1223.2

* dominant pole of the follower loop
xcomp drn vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* feedback sink, the same unit as the copy in rx_ldet_compare
* W/L 16 puts it near weak inversion: about four times the gm of a w=20 l=20 unit of the same
* area, which sets how fast the follower loop follows the tap, and it stays saturated asleep,
* where src sits near 0.09 V
xfb src fb vss vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=11.6 pd=86 ps=86

* held off with en low
xdrnoff drn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rx_ldet_follower
