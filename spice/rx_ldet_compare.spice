* rx_ldet_compare: light detect's bias, R_V, current copies and comparator with hysteresis

.subckt rx_ldet_compare tap_o tap_i src_o src_i drn_o drn_i idet ib en enb ld vdd vss

* enable
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source current for the followers: rx_bias sinks 4 uA from this diode (ib), straight from the
* ibias diode, so that light detect needs no pmos reference in sleep
xsrcdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xsrcoff ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_V between the followers' sources
xrv0 src_o rv0 vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv1 rv0 rv1 vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv2 rv1 rv2 vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv3 rv2 src_i vss sky130_fd_pr__res_high_po w=1.41 l=3.14

* cascoded copies of the feedback sinks
xcopyo copy_o drn_o vss vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=11.6 pd=86 ps=86
xcopyi copy_i drn_i vss vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=11.6 pd=86 ps=86
xcopycaso flip_o tap_o copy_o src_o sky130_fd_pr__nfet_01v8_lvt w=44 l=5 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32
xcopycasi flip_i tap_i copy_i src_i sky130_fd_pr__nfet_01v8_lvt w=76 l=3.3 nf=6 ad=22.04 as=22.04 pd=155.48 ps=155.48
* The two sides carry the followers' 4 uA less and plus R_V's current (2.6 and 5.5 uA at 6 uA of
* light), so each cascode is sized to run at the follower input's V_GS at its own current. Each
* copy's drain then sits within 3 mV of its feedback sink's at every corner.

* flipped into the comparator
xflipdiodeo flip_o flip_o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=11.6 as=11.6 pd=86 ps=86
xflipdiodei flip_i flip_i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=11.6 as=11.6 pd=86 ps=86
xflipouto sinkref flip_o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=11.6 as=11.6 pd=86 ps=86
xflipouti cmp flip_i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=11.6 as=11.6 pd=86 ps=86
xsinkref sinkref sinkref vss vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=2 ad=5.8 as=5.8 pd=43.16 ps=43.16
xsinkout cmp sinkref vss vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=2 ad=5.8 as=5.8 pd=43.16 ps=43.16
xflipoffo flip_o en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflipoffi flip_i en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idet reference, eight units of idet/8
xref0 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref1 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref3 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref4 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref5 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref6 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref7 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold, three units always and one more while ld is low
xthr0 cmp idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthr1 cmp idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthr2 cmp idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhyst hyst idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhystsw cmp cmpb hyst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpoff cmp held vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up hold
* After en the followers come up about 2 us later, and the i side reaches cmp through one
* mirror while the o side goes through two, so cmp would pulse high for 0.2 us in the dark. cmp
* is held low until a timer on the followers' own bias has run about 1.5 us past their start.
xtimer ready ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a twentieth of the followers' 4 uA source
xtimercap ready vss sky130_fd_pr__cap_mim_m3_1 w=20 l=15
xtimeroff ready enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xheldp held ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xheldn held ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long inverter, so that the slow ramp on ready draws little through it

* output inverters
xinv1p cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1n cmpb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2p ld cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n ld cmpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rx_ldet_compare
