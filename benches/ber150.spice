* ber150: PRBS7 at 150 Mb/s, 10 uA average, en rising at 0 with the pattern running
.include spice/henfiber_rx.spice
.include spice/rx_analog.spice
.include spice/rx_ctl.spice
.include spice/rx_ctl_rtl.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice
.include tests/cases/prbs7_150m.spice

* supply and ground through 1 Ohm each
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
rgnd vss 0 1

* enable low for the operating point
ven en 0 pwl(0 0 0.5n {vdd})

xrefs ibias idet rx_bench_refs
xpat light 0 prbs7_150m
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
save v(dout) i(vsup)
tran 33p 3.76u 0 132p
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ber.dat v(dout) idd
.endc
.end
