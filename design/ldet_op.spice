* ldet_op: light detect's copies and their cascodes at an operating point near the assert level
.include spice/rx_analog.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 6u
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xmode en awake sleep vdd 0 rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
op

* currents of the feedback sinks, the copies and R_V
let fb_o_ua = @m.xdut.xldet.xfollowo.xfb.msky130_fd_pr__nfet_01v8[id] * 1e6
let fb_i_ua = @m.xdut.xldet.xfollowi.xfb.msky130_fd_pr__nfet_01v8[id] * 1e6
let copy_o_ua = @m.xdut.xldet.xcompare.xcopyo.msky130_fd_pr__nfet_01v8[id] * 1e6
let copy_i_ua = @m.xdut.xldet.xcompare.xcopyi.msky130_fd_pr__nfet_01v8[id] * 1e6

* copy drains against the feedback sinks' drains
let copy_o_mv = (v(xdut.xldet.xcompare.copy_o) - v(xdut.xldet.src_o)) * 1000
let copy_i_mv = (v(xdut.xldet.xcompare.copy_i) - v(xdut.xldet.src_i)) * 1000
let vgs_inp_o = v(xdut.tapo) - v(xdut.xldet.src_o)
let vgs_inp_i = v(xdut.tapi) - v(xdut.xldet.src_i)
let vgs_cas_o = v(xdut.tapo) - v(xdut.xldet.xcompare.copy_o)
let vgs_cas_i = v(xdut.tapi) - v(xdut.xldet.xcompare.copy_i)
let tap_mv = (v(xdut.tapo) - v(xdut.tapi)) * 1000
echo "fb_o_ua = $&fb_o_ua"
echo "fb_i_ua = $&fb_i_ua"
echo "copy_o_ua = $&copy_o_ua"
echo "copy_i_ua = $&copy_i_ua"
echo "copy_o_mv = $&copy_o_mv"
echo "copy_i_mv = $&copy_i_mv"
echo "vgs_inp_o = $&vgs_inp_o"
echo "vgs_inp_i = $&vgs_inp_i"
echo "vgs_cas_o = $&vgs_cas_o"
echo "vgs_cas_i = $&vgs_cas_i"
echo "tap_mv = $&tap_mv"
.endc
.end
