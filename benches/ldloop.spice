* ldloop: loop gain of light detect's two follower loops, opened at each feedback sink's gate
.include spice/rx_la.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

* rx_ldet wired as in spice/rx_ldet.spice, with each follower's drn and fb brought out apart
.subckt rx_ldet_probed tap_o tap_i idet ib en ld drn_o fb_o drn_i fb_i vdd vss
xfollowo tap_o src_o drn_o fb_o pgate enb vdd vss rx_ldet_follower
xfollowi tap_i src_i drn_i fb_i pgate enb vdd vss rx_ldet_follower
xcompare tap_o tap_i src_o src_i drn_o drn_i idet ib en enb pgate ld vdd vss rx_ldet_compare
.ends rx_ldet_probed

* the top level as in spice/henfiber_rx.spice, with rx_ldet_probed in place of rx_ldet
.subckt henfiber_rx_ldprobed pd pdref ibias idet en dout ld drn_o fb_o drn_i fb_i vdd vss
xbias ibias en ibtia ibop ibob ibld ibrep ibped vdd vss rx_bias
xcore pd pdref outs outr tapo tapi opinp opinn ctl ibtia ibop en enop vdd vss rx_core
xla outs outr lap lan midp midn en vdd vss rx_la
xocl midp midn opinp opinn ctl ctl pdref ibrep ibped en enop vdd vss rx_ocl
xobuf lap lan ibob en dout vdd vss rx_obuf
xldet tapo tapi idet ibld en ld drn_o fb_o drn_i fb_i vdd vss rx_ldet_probed

* estimated wire loads between blocks
cwouts outs vss 20f
cwoutr outr vss 20f
cwlap lap vss 30f
cwlan lan vss 30f
cwmidp midp vss 20f
cwmidn midn vss 20f
cwctl ctl vss 20f
cwop opinp vss 10f
cwon opinn vss 10f
cwtapo tapo vss 20f
cwtapi tapi vss 20f
cwpd pd vss 30f
cwpdref pdref vss 30f
cwen en vss 30f
cwenop enop vss 10f
cwb1 ibtia vss 10f
cwb3 ibop vss 10f
cwb4 ibob vss 10f
cwb5 ibld vss 10f
cwb6 ibrep vss 10f
cwb7 ibped vss 10f
.ends henfiber_rx_ldprobed

.param light=10u
vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 {light}
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xdut pd pdref ibias idet en dout ld drno fbo drni fbi vdd 0 henfiber_rx_ldprobed
xload dout ld vdd 0 rx_bench_loads

* Each loop is opened by a series voltage source and a shunt current source at the sink's gate,
* and measured twice (Middlebrook's double injection), because the gate and the compensated drn
* node are both capacitive, so neither side alone is a good enough open circuit.
vprobeo fbo drno dc 0 ac 0
iprobeo 0 fbo dc 0 ac 0
vprobei fbi drni dc 0 ac 0
iprobei 0 fbi dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op

* follower on tap_o, R_F's output head: T = (Tv Ti - 1) / (Tv + Ti + 2)
alter vprobeo ac = 1
ac dec 40 100 1g
let tv = -v(drno) / v(fbo)
alter vprobeo ac = 0
alter iprobeo ac = 1
ac dec 40 100 1g
let ti = i(vprobeo) / (1 - i(vprobeo))
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag_o = mag(tloop)
let tphase_o = 180 / pi * cph(tloop)
alter iprobeo ac = 0

* follower on tap_i, R_F's input head
alter vprobei ac = 1
ac dec 40 100 1g
let tv = -v(drni) / v(fbi)
alter vprobei ac = 0
alter iprobei ac = 1
ac dec 40 100 1g
let ti = i(vprobei) / (1 - i(vprobei))
let tloop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tmag_i = mag(tloop)
let tphase_i = 180 / pi * cph(tloop)
let tmag_o = ac2.tmag_o
let tphase_o = ac2.tphase_o
wrdata ldloop.dat tmag_o tphase_o tmag_i tphase_i
.endc
.end
