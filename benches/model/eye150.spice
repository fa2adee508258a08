* model eye150: the whole receiver at 150 Mb/s, settled at 10 uA before the pattern starts
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/rx_analog.spice
.include $ROOT/spice/rx_la.spice
.include $ROOT/spice/rx_ldet.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/tests/cases/prbs7_150m.spice

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
rgnd vss 0 1
ven en 0 {vdd}

xrefs ibias idet rx_bench_refs
xpat light 0 prbs7_150m
* the pattern opens with a one (18.2 uA): lref takes 8.2 uA off it for the operating point, so the
* loop starts settled at the 10 uA average, and falls to 0 over the first nanosecond
vstart lref 0 pwl(0 8.2u 1n 0)
xpd pd vss light lref photodiode
xdum pdref vss photodiode_dark
xmode en awake sleep vdd vss rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd vss rx_analog
xload dout ld vdd vss rx_bench_loads

.option klu

* bits 30 to 156 and ten bits of latency
.control
set num_threads=1
let step = 99p
save v(dout) i(vsup)
tran $&step 1.12u 0 $&step
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata eye150.dat v(dout) idd
.endc
.end
