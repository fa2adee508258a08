* ldtime8: light detect's assert at 8 uA after en rises with the light already on, and its release at 41 us
.include spice/henfiber_rx.spice
.include spice/rx_analog.spice
.include spice/rx_ctl.spice
.include spice/rx_ctl_rtl.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
rgnd vss 0 1

* the light's average alone: light detect reads R_F's DC voltage through taps of a few us, so
* the pattern would change nothing but the run time
ven en 0 pwl(0 0 0.5n {vdd})
vlight light 0 pwl(0 8u 41u 8u 41.0005u 0)

xrefs ibias idet rx_bench_refs
xpd pd vss light 0 photodiode
xdum pdref vss photodiode_dark
xclk clk rx_bench_clock
xdut pd pdref ibias idet en clk dout ld valid vdd vss henfiber_rx
xload dout ld vdd vss rx_bench_loads
xvload valid vdd vss rx_bench_valid_load

.control
set num_threads=1
save v(ld) v(light)
tran 10n 71u 0 10n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ldtime.dat v(ld) v(light)
.endc
.end
