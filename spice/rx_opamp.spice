* rx_opamp: two-stage Miller op-amp of the offset-cancellation integrator
.subckt rx_opamp inp inn out ib en enout vdd vss

* bias
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA diode, gm/ID 12
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA tail

* input pair, large for offset
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=26 l=2 nf=2 ad=3.8 as=7.5 pd=30 ps=60
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8 w=26 l=2 nf=2 ad=3.8 as=7.5 pd=30 ps=60
* 52 um2 each, about 0.7 mV sigma; weak inversion, gm 0.12 mS at 5 uA
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* V_SG 0.72 V at ss_cold; at L = 4 the lvt threshold rises to 1.0 V and the pair fell into triode

* second stage
xm5 out d2 s5 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.3 as=9.3 pd=80 ps=80
* xm4's density: 40 uA, no systematic offset
xm6 out ib s6 vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.3 as=4.6 pd=20 ps=40
* 40 uA sink

* output stage switches: with enout low the first stage settles while the output floats, so
* the preset can hold it, and the output stage then starts with balanced currents
xs5 s5 enoutb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs6 s6 enout vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a few mV at 40 uA
xeo1 enoutb enout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeo2 enoutb enout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* compensation
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF: GBW = gm1 / (2 pi Cc), about 4 MHz
xrz d2 cz vss sky130_fd_pr__res_high_po w=0.69 l=6
* nulling resistor, 3.4 kOhm, twice 1/gm5

* enable
xe1 ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2 d2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends rx_opamp
