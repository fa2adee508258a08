* rx_la_out: last limiter stage, outside the offset loop and sized for its offset
.subckt rx_la_out inp inn outp outn vbn vdd vss

xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=8 ad=10.4 as=13 pd=84 ps=105
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=8 ad=10.4 as=13 pd=84 ps=105
* twice the width of LA1 and LA2's pair: its threshold mismatch halves, and the lower density
* raises gm at the same tail, which shrinks the output buffer's offset at the input
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=7.3 as=7.3 pd=62 ps=62
* 25 units of the bias diode: 0.5 mA, V_dsat 0.16 V

xrl1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=21.7
* R_L 1.3 kOhm as in the other stages, four times as wide: the contact heads' mismatch falls with
* width, and at w=1.41 the two loads made a sixth of the residual offset's variance
.ends rx_la_out
