* tia: signal TIA transimpedance with the photodiode and its real load, at 10 uA
.include spice/rx_analog.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 10u
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
iin pd 0 dc 0 ac 1
xmode en awake sleep vdd 0 rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
ac dec 50 100k 2g
let ztmag = mag(v(xdut.outs))
wrdata tia.dat ztmag
.endc
.end
