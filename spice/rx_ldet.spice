* rx_ldet light detect, compares the DC drop across R_F with idet

.subckt rx_ldet rfo rfi idet ib en ld vdd vss

* enable
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* taps and data filter
xtapo rfo tap_o vss sky130_fd_pr__res_high_po w=0.35 l=1000
xtapi rfi tap_i vss sky130_fd_pr__res_high_po w=0.35 l=1000
xfilto tap_o vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfilti tap_i vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* bias from ib, ten units of 1 uA
xbias0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias5 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias8 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias9 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasramp ib nbias_ramp vss sky130_fd_pr__res_high_po w=0.35 l=1000
xbiaspass nbias en nbias_ramp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source current for the followers, 4 uA from four units
xsrcref0 pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcref1 pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcref2 pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcref3 pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xsrcoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrco drn_o pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xsrci drn_i pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* flipped followers with R_V between their sources
xinpo mid_o tap_o src_o src_o sky130_fd_pr__nfet_01v8_lvt w=120 l=8 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
xinpi mid_i tap_i src_i src_i sky130_fd_pr__nfet_01v8_lvt w=120 l=8 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
xcasco drn_o tap_o mid_o src_o sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=40 ad=174.0 as=174.0 pd=1223.2 ps=1223.2
xcasci drn_i tap_i mid_i src_i sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=40 ad=174.0 as=174.0 pd=1223.2 ps=1223.2
xrv0 src_o rv0 vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv1 rv0 rv1 vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv2 rv1 rv2 vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv3 rv2 src_i vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xcompo drn_o vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcompi drn_i vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* level shift into the feedback gates
xshiftsupply shift_supply pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=12 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
xshifto shift_supply drn_o gate_o vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xshifti shift_supply drn_i gate_i vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinko gate_o nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
xsinki gate_i nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9

* feedback sinks and their cascoded copies
xfbo src_o gate_o vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xfbi src_i gate_i vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcopyo copy_o gate_o vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcopyi copy_i gate_i vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcopycaso cmp tap_o copy_o src_o sky130_fd_pr__nfet_01v8_lvt w=46 l=5 nf=4 ad=13.34 as=13.34 pd=94.32 ps=94.32
xcopycasi flip tap_i copy_i src_i sky130_fd_pr__nfet_01v8_lvt w=72 l=3.4 nf=6 ad=20.88 as=20.88 pd=147.48 ps=147.48
xflipdiode flip flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xflipout cmp flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xflipoff flip en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrnoffo drn_o en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrnoffi drn_i en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateoffo gate_o enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateoffi gate_i enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idet reference, eight units of idet/8
xref0 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref1 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref3 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref4 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref5 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref6 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref7 idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold, three units always and one more while ld is low
xthr0 cmp idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthr1 cmp idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthr2 cmp idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhyst hyst idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhystsw cmp cmpb hyst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpoff cmp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
xinv1p cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1n cmpb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2p ld cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n ld cmpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rx_ldet
