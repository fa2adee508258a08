* model eye: the whole receiver on the ber bench's record, en rising at 0 with the pattern running
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/henfiber_rx.spice
.include $ROOT/spice/rx_la.spice
.include $ROOT/spice/rx_ldet.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/tests/cases/prbs7_100m.spice

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
rgnd vss 0 1
ven en 0 pwl(0 0 0.5n {vdd})

xrefs ibias idet rx_bench_refs
xpat light 0 prbs7_100m
xpd pd vss light 0 photodiode
xdum pdref vss photodiode_dark
xdut pd pdref ibias idet en dout ld vdd vss henfiber_rx
xload dout ld vdd vss rx_bench_loads

.control
set num_threads=1
let step = 100p
save v(dout) i(vsup)
tran $&step 5.64u 0 $&step
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata eye.dat v(dout) idd
.endc
.end
