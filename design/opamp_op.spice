* opamp_op: the offset op-amp's headroom in the receiver, loop settled at 10 uA
.include spice/rx_analog.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 10u
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xmode en awake sleep vdd 0 rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
op
let mirror_vsg = v(vdd) - v(xdut.xcore.xop.d1)
let pair_vds = v(xdut.xcore.xop.d1) - v(xdut.xcore.xop.tail)
let tail_vds = v(xdut.xcore.xop.tail)
let stage_vsg = v(vdd) - v(xdut.xcore.xop.d2)
let input_cm = v(xdut.opinp)
let ctl_v = v(xdut.ctl)
echo "mirror_vsg = $&mirror_vsg"
echo "pair_vds = $&pair_vds"
echo "tail_vds = $&tail_vds"
echo "stage_vsg = $&stage_vsg"
echo "input_cm = $&input_cm"
echo "ctl_v = $&ctl_v"
.endc
.end
