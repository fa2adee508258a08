* rx_bias: reference mirrors from ibias, with enable and the sleep reference
.subckt rx_bias ibias en awake sleep ibtia ibop ibob ibld ibrep ibped vdd vss

* input diode, 20 uA, on whenever en is high
xmn0 ibias ibias s0 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 12 at 20 uA
xsw0 s0 en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* each mirror of ibias has a switch of the same density at its source, so their 1 mV drops cancel

* pmos reference, 20 uA, off in sleep
xmn1 pb ibias s1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw1 s1 awake vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 12 at 20 uA; lvt keeps V_SG near 0.5 V at 1.62 V

* sourced outputs, 10 uA a unit
xmp1 ibtia pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 22.5 uA for the shared TIA bias; at 20 uA the TIA peaked by 1.06 dB at ss with low passives
xmp3 ibop pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 ibob pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 ibrep pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 ad=2.78 as=2.78 pd=19.78 ps=19.78
* 24 uA for the replica sink: the 10 uA operating point plus the 14 uA pedestal

* sunk outputs: 10 uA for the pedestal, off in sleep, and 4 uA for light detect
xmn2 ibped ibias s2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2 s2 awake vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3 ibld ibias s3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsw3 s3 en vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
* light detect's bias comes straight from the diode, so that it needs no pmos reference in sleep

* sleep reference for the signal TIA, 1 uA into a pfet diode and 0.6 uA of it into ibtia
xmn4 ps ibias s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw4 s4 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp7 ps ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8 ibtia ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98
* 0.6 uA into ibtia runs the signal TIA's load near 40 uA and its follower at 9 uA, which still
* carry 63 uA through R_F and keep the input within 0.15 V of its awake level
xps ps sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* off: en low pulls ibias to ground, awake low pulls pb to vdd
xe1 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2 pb awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends rx_bias
