* dark: sink current with en high and no light, loop settled
.include spice/rx_analog.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 0
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xmode en awake sleep vdd 0 rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
op
let sink_ua = @m.xdut.xocl.xms.msky130_fd_pr__nfet_01v8[id] * 1e6
let pedestal_ua = -@m.xdut.xocl.xpq.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let front_mv = (v(xdut.outs) - v(xdut.outr)) * 1000
let follower_mv = (v(xdut.outs) - v(xdut.xcore.rfo) - v(xdut.outr) + v(xdut.xcore.rfor)) * 1000
let ctl_v = v(xdut.ctl)
let la3_mv = (v(xdut.lap) - v(xdut.lan)) * 1000
echo "sink_ua = $&sink_ua"
echo "pedestal_ua = $&pedestal_ua"
echo "front_mv = $&front_mv"
echo "follower_mv = $&follower_mv"
echo "ctl_v = $&ctl_v"
echo "la3_mv = $&la3_mv"
.endc
.end
