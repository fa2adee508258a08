* offset: residual input offset from dout's duty cycle, loop settled at 10 uA
.include spice/rx_analog.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs

* 10 uA with a 20 MHz triangle of 3 uA peak; the triangle starts at its mean so the
* operating point is the settled loop at 10 uA, and the loop is too slow to follow it.
* The duty cycle is taken over the whole period from the first peak at 12.5 ns to 62.5 ns,
* which leaves out the first rising crossing, made from the balanced operating point. Steps of
* 200 ps give offsets within 0.005 uA of 100 ps steps over 260 ns (12 mismatch samples at ss_cold
* 0 C and ff_cold 70 C, 1.62 V, run with ngspice outside signoff) at about half the CPU time, and
* one period stays within 0.005 uA of two (Transient step study, section Offset).
vavg avg 0 10u
vtri light avg pwl(0 0 12.5n 3u 37.5n -3u 50n 0) r=0
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xmode en awake sleep vdd 0 rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.option klu
.control
set num_threads=1
save v(dout)
tran 200p 62.5n 0 200p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata offset.dat v(dout)
.endc
.end
