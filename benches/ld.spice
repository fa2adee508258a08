* ld: light-detect thresholds from DC sweeps of the average photocurrent, up then down
.include spice/henfiber_rx.spice
.include spice/rx_la.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 0
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xdut pd pdref ibias idet en dout ld vdd 0 henfiber_rx
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ld)
dc vlight 0 12u 0.1u
wrdata up.dat v(ld)
dc vlight 12u 0 -0.1u
wrdata down.dat v(ld)
.endc
.end
