* ber3: PRBS7 at 100 Mb/s, 3 uA average at 10 dB extinction, en rising at 0 with the pattern running
.include spice/henfiber_rx.spice
.include spice/rx_analog.spice
.include spice/rx_ctl.spice
.include spice/rx_ctl_rtl.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice
.include tests/cases/prbs7_100m.spice

* supply and ground through 1 Ohm each
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
rgnd vss 0 1

* enable low for the operating point
ven en 0 pwl(0 0 0.5n {vdd})

* the pattern's 1.8 and 18.2 uA moved to 0.545 and 5.45 uA
xrefs ibias idet rx_bench_refs
xpat pattern 0 prbs7_100m
blight light 0 v = 0.545u + (v(pattern) - 1.8u) * 4.905 / 16.4
xpd pd vss light 0 photodiode
xdum pdref vss photodiode_dark
* The clock is held low: 3 uA lies under light detect's threshold, so with a running clock the
* controller would put the receiver to sleep after the dwell, at 5.2 us. A host that wants to
* receive below light detect's threshold keeps the receiver awake by stopping its clock.
xclk clk rx_bench_clock_low
xdut pd pdref ibias idet en clk dout ld valid vdd vss henfiber_rx
xload dout ld vdd vss rx_bench_loads
xvload valid vdd vss rx_bench_valid_load

.control
set num_threads=1
save v(dout) i(vsup) v(xdut.xanalog.lap) v(xdut.xanalog.lan)
save @m.xdut.xanalog.xocl.xms.msky130_fd_pr__nfet_01v8[id]
tran 50p 5.64u 0 100p
let idd = -i(vsup)
let limiter = v(xdut.xanalog.lap) - v(xdut.xanalog.lan)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ber.dat v(dout) idd limiter

* The preset leaves the sink at the 10 uA point, about 24 uA, and the loop must pull it down
* to 3 uA and the pedestal before bit 300.
let sink_ua = @m.xdut.xanalog.xocl.xms.msky130_fd_pr__nfet_01v8[id] * 1e6
meas tran sink_preset_ua avg sink_ua from=0.3u to=0.45u
meas tran sink_first_ua avg sink_ua from=3u to=3.2u
meas tran sink_last_ua avg sink_ua from=5.34u to=5.54u
.endc
.end
