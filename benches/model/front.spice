* model front end: the whole receiver linearised at 10 uA average, offset loop closed
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/rx_analog.spice
.include $ROOT/spice/rx_la.spice
.include $ROOT/spice/rx_ldet.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 dc 10u ac 0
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
let la_diff = v(xdut.lap) - v(xdut.lan)
let la_common = (v(xdut.lap) + v(xdut.lan)) / 2
echo "la_diff_v = $&la_diff"
echo "la_common_v = $&la_common"

* front end alone, from the photodiode's terminal, to the limiter and to LA2
ac dec 40 1k 2g
let z = v(xdut.lap) - v(xdut.lan)
let z_re = real(z)
let z_im = imag(z)
wrdata front_z.dat z_re z_im
let la2 = v(xdut.midp) - v(xdut.midn)
let la2_re = real(la2)
let la2_im = imag(la2)
wrdata front_la2.dat la2_re la2_im

* with the photodiode's pole, from its light input
alter iin ac = 0
alter vlight ac = 1
ac dec 40 1k 2g
let h = v(xdut.lap) - v(xdut.lan)
let h_re = real(h)
let h_im = imag(h)
wrdata front_h.dat h_re h_im

* output noise at the limiter, and the same referred to the photodiode's terminal
alter vlight ac = 0
noise v(xdut.lap, xdut.lan) iin dec 40 1k 2g 1
setplot previous
wrdata front_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
