* ldenable: ld while en rises in the dark, supply already on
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
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
xrefs ibias idet rx_bench_refs
vlight light 0 0
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xclk clk rx_bench_clock
xdut pd pdref ibias idet en clk dout ld valid vdd 0 henfiber_rx
xload dout ld vdd 0 rx_bench_loads
xvload valid vdd 0 rx_bench_valid_load

.control
set num_threads=1
save v(ld) v(en)
tran 5n 40u 0 5n
meas tran ld_peak max v(ld) from=1u to=40u
meas tran ld_end avg v(ld) from=35u to=40u
let ld_peak_uv = ld_peak * 1e6
let ld_end_uv = ld_end * 1e6
echo "ld_peak_uv = $&ld_peak_uv"
echo "ld_end_uv = $&ld_end_uv"
.endc
.end
