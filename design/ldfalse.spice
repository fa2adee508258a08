* ldfalse: light detect after en rises in the dark, the clock held low so that the receiver stays awake
.include spice/henfiber_rx.spice
.include spice/rx_analog.spice
.include spice/rx_ctl.spice
.include spice/rx_ctl_rtl.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
.csparam vdd_level={vdd}
ven en 0 pwl(0 0 0.5n {vdd})
xrefs ibias idet rx_bench_refs
vlight light 0 0
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xclk clk rx_bench_clock_low
xdut pd pdref ibias idet en clk dout ld valid vdd 0 henfiber_rx
xload dout ld vdd 0 rx_bench_loads
xvload valid vdd 0 rx_bench_valid_load

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(xdut.xanalog.xldet.xcompare.flip_o) v(xdut.xanalog.xldet.xcompare.flip_i) v(xdut.xanalog.xldet.xcompare.cmp) v(xdut.xanalog.xldet.xcompare.sinkref) v(xdut.xanalog.xldet.xcompare.held) v(ld) v(light) v(xdut.sleep) v(xdut.xanalog.tapo) v(xdut.xanalog.tapi) v(xdut.xanalog.xldet.src_o) v(xdut.xanalog.xldet.src_i) v(en)
tran 5n 10u 0 5n
let tap = (v(xdut.xanalog.tapo) - v(xdut.xanalog.tapi))*1000
let flo = v(xdut.xanalog.xldet.xcompare.flip_o)
let fli = v(xdut.xanalog.xldet.xcompare.flip_i)
let cmp = v(xdut.xanalog.xldet.xcompare.cmp)
let sref = v(xdut.xanalog.xldet.xcompare.sinkref)
let held = v(xdut.xanalog.xldet.xcompare.held)
let rv = (v(xdut.xanalog.xldet.src_o) - v(xdut.xanalog.xldet.src_i))*1000
wrdata wave.dat v(ld) tap rv flo fli cmp sref held
meas tran ld_peak max v(ld)
meas tran cmp_peak max v(xdut.xanalog.xldet.xcompare.cmp)
echo "ld_peak_v = $&ld_peak"
echo "cmp_peak_v = $&cmp_peak"
.endc
.end
