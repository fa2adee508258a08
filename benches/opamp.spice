* opamp: the offset op-amp's own loop through C_int, inside the receiver with the offset loop closed
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice
.include benches/probed.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 10u
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark

* the probe opens both op-amp inputs, half the test signal on each, at their gates, which are far
* higher impedances than R_int and C_int; the op-amp sees every path back to it, through C_int and
* through the offset loop, and ctl sits where the receiver puts it at each corner
xmode en awake sleep vdd 0 rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld ctl ctl sump sumn opinp opinn vdd 0 rx_analog_probed
vprobep opinp sump dc 0 ac -0.5
vproben opinn sumn dc 0 ac 0.5
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let ctl_v = v(ctl)
echo "ctl_v = $&ctl_v"
ac dec 40 1k 1g
let tloop = -(v(sumn) - v(sump)) / (v(opinn) - v(opinp))
let tmag = mag(tloop)
let tphase = 180 / pi * cph(tloop)
wrdata opamp.dat tmag tphase
.endc
.end
