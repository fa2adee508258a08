* rx_tia: shunt-feedback transimpedance stage, one of the pseudo-differential pair
.subckt rx_tia in out rfo ib en vdd vss

* bias from the 10 uA reference
xmbn ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA diode, gm/ID 10 at L = 1 for matching
xmbm pbias ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 uA into the load's diode
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 20 uA, one unit of the load
xmen ib enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the reference down when disabled
xmep pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the load off when disabled
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias filters: the load and the follower sink gain the reference's noise 40 and 30 times,
* so their gates see it only below 1 MHz, where the offset loop removes it from the output
xrfp pbias pfilt vss sky130_fd_pr__res_high_po w=0.35 l=200
xcfp pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 190 kOhm and 1.8 pF: 0.5 MHz
xrfn ib nfilt vss sky130_fd_pr__res_high_po w=0.35 l=200
xcfn nfilt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gain stage
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=46.4 pd=390 ps=390
* gm/ID 17, 0.8 mA, V_GS 0.65 V at tt and 0.72 V at ss_cold to leave the load and LA1's tail their headroom
xmload out pfilt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=58 pd=480 ps=480
* 40 units of the diode: 0.8 mA, V_dsat 0.18 V, 0.2 V of V_SD left at the '1' level of 63 uA

* output follower in its own p-well, body to source
xm2 vdd out rfo rfo sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=11.6 pd=100 ps=100
* gm/ID 19, 0.3 mA, V_GS 0.6 V, 1/gm under 200 Ohm against the 1 kOhm feedback resistor
xmfs rfo nfilt vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=8 ad=17.4 as=17.4 pd=150 ps=150
* 30 units of the 10 uA diode: 0.3 mA, V_dsat 0.2 V

* feedback resistor, 1.00 kOhm at tt with its heads
xrf rfo in vss sky130_fd_pr__res_high_po w=1.41 l=3.14
.ends rx_tia
