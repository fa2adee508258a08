* powerup: PRBS7 at 100 Mb/s, 10 uA average, through a 1 us supply ramp from 0 with en and the references on the supply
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

* supply ramp, 90 % at 0.9 us
vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 1
rgnd vss 0 1

* the pattern runs through the ramp and starts again at bit 0 when the supply reaches 90 %, so
* that the post counts its 300-bit window from there; a matched line is the delayed copy
xpat pattern 0 prbs7_100m
tdelay pattern 0 delayed 0 z0=1k td=0.9u
rterm delayed 0 1k
blight light 0 v = time < 0.9u ? v(pattern) : v(delayed)

xrefs ibias idet vsupply rx_bench_refs_ramped
xpd pd vss light 0 photodiode
xdum pdref vss photodiode_dark
xclk clk rx_bench_clock
xdut pd pdref ibias idet vdd clk dout ld valid vdd vss henfiber_rx
xload dout ld vdd vss rx_bench_loads
xvload valid vdd vss rx_bench_valid_load

.option klu
.control
set num_threads=1
save v(dout) i(vsup)
tran 50p 6.54u 0 150p
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata powerup.dat v(dout) idd
.endc
.end
