* startup: limiter bias after a supply ramp with en tied high, and after en rises
.include spice/henfiber_rx.spice
.include spice/rx_analog.spice
.include spice/rx_ctl.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

* mode 1: supply ramps over 1 us with en tied to it; mode 2: supply on, en rises at 0.5 us;
* mode 3: supply on and en high, with the bias core pulled into conduction during the
* operating point and released at 50 ns, for the settled reference
.param mode=1
.param ramp={mode == 1 ? 1 : 0}
vsup vsupply 0 pwl(0 {ramp == 1 ? 0 : vdd} 1u {vdd})
rsup vsupply vdd 1
ven en 0 pwl(0 {mode == 3 ? vdd : 0} 0.5u {mode == 2 ? 0 : (mode == 3 ? vdd : 0.5 * vdd)} 0.501u {mode == 2 ? vdd : (mode == 3 ? vdd : 0.5 * vdd)} 1u {vdd})
ikick xdut.xanalog.xla.xbias.nb 0 pwl(0 {mode == 3 ? 20u : 0} 50n {mode == 3 ? 20u : 0} 60n 0)

xrefs ibias idet rx_bench_refs
vlight light 0 10u
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xclk clk rx_bench_clock
xdut pd pdref ibias idet en clk dout ld valid vdd 0 henfiber_rx
xload dout ld vdd 0 rx_bench_loads
xvload valid vdd 0 rx_bench_valid_load

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vdd) v(en) v(xdut.xanalog.lap) v(xdut.xanalog.lan)
tran 2n 4u 0 2n
let bias = v(vdd) - (v(xdut.xanalog.lap) + v(xdut.xanalog.lan)) / 2
wrdata ramp.dat v(vdd) v(en) bias
alterparam mode=2
reset
save v(vdd) v(en) v(xdut.xanalog.lap) v(xdut.xanalog.lan) v(xdut.xanalog.xocl.preset) v(xdut.xanalog.xcore.xop_tail)
tran 2n 4u 0 2n
let bias = v(vdd) - (v(xdut.xanalog.lap) + v(xdut.xanalog.lan)) / 2
wrdata enable.dat v(vdd) v(en) bias

* op-amp tail during the preset after en rises
* xop_tail is the tail node as Magic names it; the schematic calls it xop.tail
meas tran preset_start when v(xdut.xanalog.xocl.preset)={vdd / 2} rise=1
meas tran preset_end when v(xdut.xanalog.xocl.preset)={vdd / 2} fall=1
let preset_us = (preset_end - preset_start) * 1e6
meas tran opamp_tail_vds_min min v(xdut.xanalog.xcore.xop_tail) from=$&preset_start to=$&preset_end
echo "preset_us = $&preset_us"
alterparam mode=3
reset
tran 2n 2u 0 2n
let bias = v(vdd) - (v(xdut.xanalog.lap) + v(xdut.xanalog.lan)) / 2
wrdata reference.dat v(vdd) v(en) bias
.endc
.end
