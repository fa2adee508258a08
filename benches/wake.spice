* wake: en rises in the dark with the clock running, the receiver falls asleep after the dwell,
* then PRBS7 at 100 Mb/s, 10 uA average, arrives at 9 us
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
ven en 0 pwl(0 0 0.5n {vdd})

* The receiver sleeps from about 5.2 us. Its biases settle into sleep over about 3 us (the TIA's
* bias filter is 0.34 us), so the sleep current is read over 8.5 to 9 us, and the light arrives
* at 9 us with its bit 0, through a matched line.
xpat pattern 0 prbs7_100m
tdelay pattern 0 delayed 0 z0=1k td=9u
rterm delayed 0 1k
blight light 0 v = time < 9u ? 0 : v(delayed)

xrefs ibias idet rx_bench_refs
xpd pd vss light 0 photodiode
xdum pdref vss photodiode_dark
xclk clk rx_bench_clock
xdut pd pdref ibias idet en clk dout ld valid vdd vss henfiber_rx
xload dout ld vdd vss rx_bench_loads
xvload valid vdd vss rx_bench_valid_load

* Sparse, not KLU: with the controller's clock running, KLU stopped this deck and others like it
* with 'timestep too small' at a few of the corners, while Sparse ran them through.
.control
set num_threads=1
save v(dout) v(valid) v(xdut.sleep) i(vsup)
* 450 ps steps: against 150 and 300 ps no row's figure moved (doc/step-study.md, The sleep mode)
tran 50p 14.6u 0 450p
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata wake.dat v(dout) v(valid) v(xdut.sleep) idd
.endc
.end
