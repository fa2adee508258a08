* rx_core: the TIA pair and the offset op-amp, drawn as one block
.subckt rx_core pd pdref outs outr tapo tapi opinp opinn ctl ibtia ibop en awake enop vdd vss
xbias ibtia pbias pbiasr nbias en awake awakeb vdd vss rx_tia_bias
xtias pd outs rfo tapo tapi pbias nbias vdd vss rx_tia
xtiar pdref outr rfor tapor tapir pbiasr nbias vdd vss rx_tia
xop opinp opinn ctl ibop awake enop vdd vss rx_opamp

* reference TIA held off in sleep
* With its load off, the reference TIA's output would float where its follower still carries
* the sink's current, so it is pulled to vss. The signal TIA's output has the same switch, held
* off, so that both outputs carry the same drain.
xoffr outr awakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffs outs vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xawn awakeb awake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xawp awakeb awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends rx_core

* rx_tia_bias: load and follower bias shared by both TIAs
.subckt rx_tia_bias ib pfilt pfiltr nfilt en awake awakeb vdd vss

* one reference for both loads, so that no mirror sets the two TIAs apart
xmbn ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 22.5 uA diode, gm/ID 10 at L = 1
xmbm pbias ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 22.5 uA, one unit of each load

* enable
xmen ib enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmep pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias filters: the loads and follower sinks gain the reference's noise 40 and 30 times, so
* their gates see it only below 1 MHz; what is left is common to both TIAs
xrfp pbias pfilt vss sky130_fd_pr__res_high_po w=0.35 l=200
xcfp pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 190 kOhm and 1.8 pF: 0.5 MHz
xrfn ib nfilt vss sky130_fd_pr__res_high_po w=0.35 l=200
xcfn nfilt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reference TIA's loads off in sleep
* Only the load's gate is switched, since both TIAs share the filtered bias. The switch's 4kTR
* at the load's gate adds about a third of the load's own channel noise at 0.25 kOhm.
xswr pfiltr awakeb pfilt vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=46.32 ps=46.32
xpur pfiltr awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rx_tia_bias

* rx_tia: shunt-feedback transimpedance stage, one of the pseudo-differential pair
.subckt rx_tia in out rfo tapo tapi pbias nbias vdd vss

* gain stage
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=46.4 pd=390 ps=390
* gm/ID 17, 0.9 mA, V_GS 0.65 V at tt and 0.72 V at ss_cold to leave the load and LA1's tail their headroom
xmload out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=58 pd=480 ps=480
* 40 units of the bias diode: 0.9 mA, V_dsat 0.18 V

* output follower in its own p-well, body to source
xm2 vdd out rfo rfo sky130_fd_pr__nfet_01v8_lvt w=160 l=0.3 nf=16 ad=23.2 as=23.2 pd=200 ps=200
* gm/ID 19, 0.34 mA, 1/gm under 200 Ohm against the 1 kOhm feedback resistor; 48 um2, because its
* V_GS difference between the TIAs shifts the sink one for one (1 uA a mV)
xmfs rfo nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=8 ad=17.4 as=17.4 pd=150 ps=150
* 15 units of the 22.5 uA diode: 0.34 mA, V_dsat 0.2 V

* feedback resistor, 1.00 kOhm at tt with its heads
xrf rfo in vss sky130_fd_pr__res_high_po w=1.41 l=3.14

* light-detect taps from R_F's own heads, so that no bias current shares the sense path
xtapo rfo tapo vss sky130_fd_pr__res_high_po w=0.35 l=35
xtapi in tapi vss sky130_fd_pr__res_high_po w=0.35 l=35
* 65 kOhm against the follower's 6.4 pF and its input gates: about 0.6 us at ss_hot, short so
* that light detect wakes a sleeping receiver early in its 300-bit window. PRBS7's 7-bit runs
* leave about 0.8 uA of ripple, under the 1.7 uA of hysteresis
.ends rx_tia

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
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* L = 4 for offset: the loop on LA2 refers this mirror's threshold mismatch to the input through
* about 10 kOhm, and at w=8 l=1 it made two thirds of the residual offset's variance. W/L 5 holds
* V_SG at 0.78 V at ss_cold and leaves the weakly inverted pair 0.22 V. The lvt threshold rises
* with length, so W/L must not shrink as L grows

* second stage
xm5 out d2 s5 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.3 as=9.3 pd=80 ps=80
* 40 uA; its V_SG sits 30 to 64 mV under the long mirror's, which the first stage's gain turns
* into a mean offset of 0.04 to 0.1 uA at the input
xm6 out ib s6 vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.3 as=4.6 pd=20 ps=40
* 40 uA sink

* output stage switches, opened by enout so that the disabled op-amp draws no current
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
