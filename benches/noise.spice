* noise: input-referred noise current at 10 uA, offset loop closed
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
* test input at the photodiode's current source
iin pd 0 dc 0 ac 1
xmode en awake sleep vdd 0 rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
op
* onoise_total is already the rms value
noise v(xdut.lap, xdut.lan) iin dec 20 1k 100meg 1
let out_rms = onoise_total
ac lin 1 10meg 10meg
let zt = mag(v(xdut.lap) - v(xdut.lan))
let in_rms_ua = noise2.out_rms / zt * 1e6
let zt_kohm = zt / 1000
echo "in_rms_ua = $&in_rms_ua"
echo "zt_kohm = $&zt_kohm"
.endc
.end
