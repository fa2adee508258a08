* loop: offset-loop gain probed in the sink's gate line after C_int, and the closed-loop transimpedance
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice
.include benches/probed.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
* average photocurrent, 10 uA unless a run sets it
.param light=10u
vlight light 0 {light}
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
iin pd 0 dc 0 ac 0

xmode en awake sleep vdd 0 rx_bench_mode
xdut pd pdref ibias idet en awake sleep dout ld ctl gate sump sumn opinp opinn vdd 0 rx_analog_probed
vprobe gate ctl dc 0 ac 0
vtiep opinp sump 0
vtien opinn sumn 0
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op

* loop gain T = -v(ctl) / v(gate)
alter vprobe ac = 1
ac dec 40 100 100meg
let tloop = -v(ctl) / v(gate)
let tmag = mag(tloop)
let tphase = 180 / pi * cph(tloop)
wrdata loop.dat tmag tphase

* closed-loop transimpedance to LA3
alter vprobe ac = 0
alter iin ac = 1
ac dec 100 1k 100meg
let ztmag = mag(v(xdut.lap) - v(xdut.lan))
wrdata zt.dat ztmag
.endc
.end
