* acquire: en high and the loop settled in the dark, then PRBS7 at 100 Mb/s, 10 uA average, from 0.2 us
.include spice/henfiber_rx.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice
.include tests/cases/prbs7_100m.spice

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
rgnd vss 0 1

* dark for the operating point and the first 0.2 us; a matched line delays the pattern so that
* its bit 0 arrives with the light
xpat pattern 0 prbs7_100m
tdelay pattern 0 delayed 0 z0=1k td=0.2u
rterm delayed 0 1k
blight light 0 v = time < 0.2u ? 0 : v(delayed)

xrefs ibias idet rx_bench_refs
xpd pd vss light 0 photodiode
xdum pdref vss photodiode_dark
xdut pd pdref ibias idet vdd dout ld vdd vss henfiber_rx
xload dout ld vdd vss rx_bench_loads

.option klu
.control
set num_threads=1
save v(dout) i(vsup)
tran 50p 5.84u 0 150p
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata acquire.dat v(dout) idd
.endc
.end
