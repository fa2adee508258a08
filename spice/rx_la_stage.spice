* rx_la_stage: resistively loaded limiter stage
.subckt rx_la_stage inp inn outp outn vbn vdd vss

xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.9 as=3.8 pd=15 ps=30
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.9 as=3.8 pd=15 ps=30
* gm/ID 11 at 0.25 mA each, the density of the bias core's reference device
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=7.3 as=7.3 pd=62 ps=62
* 25 units of the bias diode: 0.5 mA, V_dsat 0.16 V

xrl1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=5.3
* R_L 1.5 kOhm: about 0.35 V of common-mode drop and gm R_L of 3.4
.ends rx_la_stage
