* model noisy: the whole receiver at 3 uA average, settled, with a noise current at its input
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/rx_analog.spice
.include $ROOT/spice/rx_la.spice
.include $ROOT/spice/rx_ldet.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/tests/cases/prbs7_100m.spice
* noise.spice: vnoise, whose volts are the noise current in amperes
.include noise.spice

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
rgnd vss 0 1
ven en 0 {vdd}

xrefs ibias idet rx_bench_refs
xpat full 0 prbs7_100m
escale light 0 full 0 0.3
* 0.3 of the 10 uA pattern, with 2.46 uA off its opening one for the operating point
vstart lref 0 pwl(0 2.46u 1n 0)
xpd pd vss light lref photodiode
xdum pdref vss photodiode_dark
xmode en awake sleep vdd vss rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd vss rx_analog
xload dout ld vdd vss rx_bench_loads

* noise current into the photodiode's terminal, in the photocurrent's direction
gnoise pd sense inject 0 1
vsense sense vss 0

.option klu

.control
set num_threads=1
let step = 150p
save v(dout) i(vsup) i(vsense)
tran $&step 1.6u 0 $&step
let idd = -i(vsup)
let injected = i(vsense)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata noisy.dat v(dout) idd injected
.endc
.end
