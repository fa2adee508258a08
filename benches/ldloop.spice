* ldloop: loop gain of light detect's two follower loops, opened at each feedback sink's gate, awake and asleep
.include spice/rx_la.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

* rx_ldet wired as in spice/rx_ldet.spice, with each follower's drn and fb brought out apart
.subckt rx_ldet_probed tap_o tap_i idet ib en ld drn_o fb_o drn_i fb_i vdd vss
xfollowo tap_o src_o drn_o fb_o ib enb vdd vss rx_ldet_follower
xfollowi tap_i src_i drn_i fb_i ib enb vdd vss rx_ldet_follower
xcompare tap_o tap_i src_o src_i drn_o drn_i idet ib en enb ld vdd vss rx_ldet_compare
.ends rx_ldet_probed

* the analog level as in spice/rx_analog.spice, with rx_ldet_probed in place of rx_ldet
.subckt rx_analog_ldprobed pd pdref ibias idet en awake sleep dout ld por_n drn_o fb_o drn_i fb_i vdd vss
xbias ibias en awake sleep ibtia ibop ibob ibld ibrep ibped vdd vss rx_bias
xpor ibias en por_n vdd vss rx_por
xcore pd pdref outs outr tapo tapi opinp opinn ctl ibtia ibop en awake enop vdd vss rx_core
xla outs outr lap lan midp midn awake vdd vss rx_la
xocl midp midn opinp opinn ctl ctl pdref ibrep ibped awake enop vdd vss rx_ocl
xobuf lap lan ibob awake dout vdd vss rx_obuf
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
cwawake awake vss 30f
cwsleep sleep vss 10f
cwpor por_n vss 10f
cwenop enop vss 10f
cwb1 ibtia vss 10f
cwb3 ibop vss 10f
cwb4 ibob vss 10f
cwb5 ibld vss 10f
cwb6 ibrep vss 10f
cwb7 ibped vss 10f
.ends rx_analog_ldprobed

.param light=10u mode_level={vdd}
vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 {light}
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
vmode mode 0 {mode_level}
xmode mode awake sleep vdd 0 rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld por_n drno fbo drni fbi vdd 0 rx_analog_ldprobed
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

* each follower awake (plots ac1 to ac4) and asleep (ac5 to ac8): T = (Tv Ti - 1) / (Tv + Ti + 2)
foreach mode 1 0
  if $mode = 0
    alterparam mode_level = 0
    reset
    op
  end

  alter vprobeo ac = 1
  ac dec 40 100 1g
  let tv = -v(drno) / v(fbo)
  alter vprobeo ac = 0
  alter iprobeo ac = 1
  ac dec 40 100 1g
  let tv = -v(drno) / v(fbo)
  let ti = i(vprobeo) / (1 - i(vprobeo))
  alter iprobeo ac = 0

  alter vprobei ac = 1
  ac dec 40 100 1g
  let tv = -v(drni) / v(fbi)
  alter vprobei ac = 0
  alter iprobei ac = 1
  ac dec 40 100 1g
  let ti = i(vprobei) / (1 - i(vprobei))
  alter iprobei ac = 0
end

let tloop = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let tmag_o = mag(tloop)
let tphase_o = 180 / pi * cph(tloop)
let tloop = (ac3.tv * ac4.ti - 1) / (ac3.tv + ac4.ti + 2)
let tmag_i = mag(tloop)
let tphase_i = 180 / pi * cph(tloop)
let tloop = (ac5.tv * ac6.ti - 1) / (ac5.tv + ac6.ti + 2)
let tmag_o_sleep = mag(tloop)
let tphase_o_sleep = 180 / pi * cph(tloop)
let tloop = (ac7.tv * ac8.ti - 1) / (ac7.tv + ac8.ti + 2)
let tmag_i_sleep = mag(tloop)
let tphase_i_sleep = 180 / pi * cph(tloop)
wrdata ldloop.dat tmag_o tphase_o tmag_i tphase_i tmag_o_sleep tphase_o_sleep tmag_i_sleep tphase_i_sleep
.endc
.end
