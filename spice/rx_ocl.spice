* rx_ocl: integrator network, input sink, pedestal and start-up preset of the offset loop
.subckt rx_ocl midp midn inp inn ctl gate pdref ibrep ibped en enop vdd vss

* The integrator takes LA2's output, which is still linear at 63 uA average, so that the loop
* nulls the average photocurrent there. LA3 is fully switched at that level and would null its
* duty cycle, which left the slicing level at 20 % of the swing.
* integrator, R_int C_int = 1.3 us
xrip midp inp vss sky130_fd_pr__res_high_po w=0.35 l=285
xrin midn inn vss sky130_fd_pr__res_high_po w=0.35 l=285
* 0.29 MOhm each: f_L goes with the gain up to the tap, which is one stage (about 10 dB) short
xcip inp vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xcin ctl inn sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* 4.6 pF each, which centres f_L between the slow-hot and fast-cold corners

* sink at the reference input, degenerated
xms pdref gate ns vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 24 uA at the 10 uA point, and 77 uA (63 uA and the pedestal) in saturation with ctl under 1.2 V
* at ss_cold; at w=16 ctl reached 1.19 V there with the loop still 2 uA short
xrs ns nsw vss sky130_fd_pr__res_high_po w=1.41 l=14
* R_S 3.5 kOhm: 0.3 V at 75 uA and the high resistor corner
xsw nsw en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* opens the sink with en low, where its gate keeps whatever C_int held; about 0.2 kOhm when on,
* repeated in the replica

* replica of the sink, diode connected, fed the 24 uA of the 10 uA operating point
xmr ibrep ibrep nr vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrr nr nrw vss sky130_fd_pr__res_high_po w=1.41 l=14
xrw nrw en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pedestal, 14 uA into the reference input
xpp ibped ibped vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpq pdref ibped vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 ad=1.62 as=1.62 pd=11.78 ps=11.78
* gm/ID 10, V_SG 0.85 V at ss_cold; the long regular pfet needed 1.4 V and starved the bias mirror.
* xpq is 1.4 times the diode: the front end's offset reaches 2.2 uA sigma in the dark at ff_cold,
* so 14 uA keeps the sink over 5 sigma clear of zero

* bias good, which holds the preset timer reset while a supply ramp is still below the bias's need
xgm ref ibped vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 1.25 uA from the pedestal's diode
xgd ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ref is about 0.63 V, and follows vdd below that, which keeps good low at any lower supply
xgp good ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn good ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* good rises at 1.27 V (ff_cold) to 1.42 V (ss_cold), above the 1.16 to 1.23 V at which the
* limiter's constant-gm bias has settled and 0.2 V below the lowest supply
xbi1n bad good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbi1p bad good vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* preset length, about 0.5 us after en rises and the bias is good
xpd dly ibped vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 1.25 uA from the pedestal's diode
xcd dly vss sky130_fd_pr__cap_mim_m3_1 w=20 l=15
* 0.6 pF: the op-amp slews ctl at 2 V/us from wherever en found it
xnd dly enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* discharges at once when en falls
xnb dly bad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* end of the preset
xi1n d1 dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p d1 dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* op-amp output stage on with en, so that the op-amp stays in a closed loop through the preset
xi2n enop enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p enop enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* preset = en and d1
xeb1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeb2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 presetb en nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 nx d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 presetb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 presetb d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 preset presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 preset presetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* preset: the op-amp follows the replica's gate, with inn on ctl and inp on the replica, so
* that ctl starts at V_rep with C_int empty and both inputs equal. The differential integrator
* rejects their common mode, which then settles to the limiter's over R_int C_int.
xs1n inp preset ibrep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1p inp presetb ibrep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n inn preset ctl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p inn presetb ctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt nfets: both nets sit near 0.85 V, where the regular pair hardly conducts at ss_cold
.ends rx_ocl
