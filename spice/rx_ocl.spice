* rx_ocl: integrator network, input sink, pedestal and start-up preset of the offset loop
.subckt rx_ocl lap lan inp inn ctl gate pdref ibrep ibped en enop vdd vss

* integrator, R_int C_int = 4.1 us
xrip lap inp vss sky130_fd_pr__res_high_po w=0.35 l=900
xrin lan inn vss sky130_fd_pr__res_high_po w=0.35 l=900
* 0.9 MOhm each
xcip inp vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xcin ctl inn sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* 4.6 pF each, which centres f_L between the slow-hot and fast-cold corners

* sink at the reference input, degenerated
xms pdref gate ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 uA at gm/ID 14, 75 uA still in saturation with ctl under 1.2 V
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=14
* R_S 3.5 kOhm: 0.3 V at 75 uA and the high resistor corner

* replica of the sink, diode connected, fed the 20 uA of the 10 uA operating point
xmr ibrep ibrep nr vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrr nr vss vss sky130_fd_pr__res_high_po w=1.41 l=14

* pedestal, 10 uA into the reference input
xpp ibped ibped vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpq pdref ibped vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 10, V_SG 0.85 V at ss_cold; the long regular pfet needed 1.4 V and starved the bias mirror

* preset delay, about 200 ns after en rises
xpd dly ibped vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 1.25 uA from the pedestal's diode
xcd dly vss sky130_fd_pr__cap_mim_m3_1 w=12 l=10
* 0.24 pF
xnd dly enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* discharges at once when en falls

* delayed enable
xi1n d1 dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p d1 dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n enop d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p enop d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* preset = en and not enop
xeb1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeb2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 presetb en nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 nx d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 presetb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 presetb d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 preset presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 preset presetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* preset: ctl to the replica, and both op-amp inputs to the limiter's common mode, so that C_int
* starts at V_rep less that common mode; the integrator output follows its input common mode
xs1n ctl preset ibrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p ctl presetb ibrep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p lap presetb cmp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p lan presetb cmn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfets alone: the limiter's outputs sit within 0.5 V of vdd
xrcp cmp cm vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcn cmn cm vss sky130_fd_pr__res_high_po w=0.35 l=20
* 20 kOhm each: 100 ns with the 10 pF of the integrator, and little load on LA3
xs4n inp preset cm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4p inp presetb cm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5n inn preset cm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5p inn presetb cm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rx_ocl
