* rx_gmbias: constant-gm reference for the limiter tails
.subckt rx_gmbias vbn en vdd vss

* core, gm of xma equal to 1/R_B by the 4:1 ratio
xma na na vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad=0.84 as=0.84 pd=6.34 ps=6.34
* 20 uA at the limiter pair's density; L = 0.5 so that gm follows 1/R_B over corners (at 0.15 the gain moved 3.4 dB)
xmb1 nb na sb vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad=0.84 as=0.84 pd=6.34 ps=6.34
xmb2 nb na sb vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad=0.84 as=0.84 pd=6.34 ps=6.34
xmb3 nb na sb vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad=0.84 as=0.84 pd=6.34 ps=6.34
xmb4 nb na sb vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad=0.84 as=0.84 pd=6.34 ps=6.34
xrb sb vss vss sky130_fd_pr__res_high_po w=1.41 l=22
* R_B about 5.3 kOhm, the same film as the limiter loads
xpa na nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long mirror, so the loop ratio holds over supply

* tail reference, 20 uA; each tail is 25 units
xpo vbn nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up, level sensitive: su stays high while the core carries no current
xsu1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 1 uA pull-up
xsu2 su na vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad=0.84 as=0.84 pd=6.34 ps=6.34
xsu3 nb su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pulls the mirror on until the core runs

* enable
xei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe1 nb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2 na enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe3 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rx_gmbias
