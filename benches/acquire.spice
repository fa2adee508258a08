* acquire: en rises in the dark and the loop settles, then PRBS7 at 100 Mb/s, 10 uA average, from 4.2 us
.include spice/henfiber_rx.spice
.include spice/rx_analog.spice
.include spice/rx_ctl.spice
.include spice/rx_ctl_rtl.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice
.include tests/cases/prbs7_100m.spice

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
rgnd vss 0 1

* en rises at 0 and the loop settles in the dark for 4.2 us, five of its time constants after
* the preset; a matched line delays the pattern so that its bit 0 arrives with the light
ven en 0 pwl(0 0 0.5n {vdd})
xpat pattern 0 prbs7_100m
tdelay pattern 0 delayed 0 z0=1k td=4.2u
rterm delayed 0 1k
blight light 0 v = time < 4.2u ? 0 : v(delayed)

xrefs ibias idet rx_bench_refs
xpd pd vss light 0 photodiode
xdum pdref vss photodiode_dark
* The clock is held low, so that the controller keeps the receiver awake through the dark: a
* running clock would put it to sleep after the dwell, and that case is the wake bench's.
xclk clk rx_bench_clock_low
xdut pd pdref ibias idet en clk dout ld valid vdd vss henfiber_rx
xload dout ld vdd vss rx_bench_loads
xvload valid vdd vss rx_bench_valid_load

.option klu
.control
set num_threads=1
save v(dout) i(vsup)
tran 50p 9.84u 0 150p
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata acquire.dat v(dout) idd
.endc
.end
