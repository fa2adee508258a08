* rx_bias: reference mirrors from ibias, with enable
.subckt rx_bias ibias en ibtia ibop ibob ibld ibrep ibped vdd vss

* input diode, 20 uA
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 12 at 20 uA

* pmos reference, 20 uA
xmn1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 12 at 20 uA; lvt keeps V_SG near 0.5 V at 1.62 V

* sourced outputs, 10 uA a unit
xmp1 ibtia pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 22.5 uA for the shared TIA bias; at 20 uA the TIA peaked by 1.06 dB at ss with low passives
xmp3 ibop pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 ibob pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5 ibld pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 ibrep pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 ad=2.78 as=2.78 pd=19.78 ps=19.78
* 24 uA for the replica sink: the 10 uA operating point plus the 14 uA pedestal

* sunk output, 10 uA for the pedestal
xmn2 ibped ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable: off pulls both references to their rails
xe1 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2 pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends rx_bias
