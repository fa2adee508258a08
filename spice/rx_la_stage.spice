* rx_la_stage: resistively loaded limiter stage
.subckt rx_la_stage inp inn outp outn vbn vdd vss

xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4 ad=5.2 as=7.8 pd=42 ps=63
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4 ad=5.2 as=7.8 pd=42 ps=63
* gm/ID 11 at 0.25 mA each, the density of the bias core's reference device
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=7.3 as=7.3 pd=62 ps=62
* 25 units of the bias diode: 0.5 mA, V_dsat 0.16 V

xrl1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=4.45
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=4.45
* R_L 1.3 kOhm: about 0.3 V of common-mode drop and 10.5 dB
.ends rx_la_stage
