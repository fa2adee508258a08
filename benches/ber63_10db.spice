* ber63_10db: PRBS7 at 100 Mb/s, 63 uA average at 10 dB extinction, en rising at 0 with the pattern running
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

* the pattern's 1.8 and 18.2 uA moved to 11.45 and 114.5 uA
xrefs ibias idet rx_bench_refs
xpat pattern 0 prbs7_100m
blight light 0 v = 11.45u + (v(pattern) - 1.8u) * 103.05 / 16.4
xpd pd vss light 0 photodiode
xdum pdref vss photodiode_dark
xclk clk rx_bench_clock
xdut pd pdref ibias idet en clk dout ld valid vdd vss henfiber_rx
xload dout ld vdd vss rx_bench_loads
xvload valid vdd vss rx_bench_valid_load

.control
set num_threads=1
save v(dout) i(vsup) v(vdd) v(pdref) v(xdut.xanalog.outs) v(xdut.xanalog.outr) v(xdut.xanalog.ctl)
save v(xdut.xanalog.xocl.ns) v(xdut.xanalog.xocl.nsw) v(xdut.xanalog.xcore.xop_s5)
save @m.xdut.xanalog.xocl.xms.msky130_fd_pr__nfet_01v8[id] @m.xdut.xanalog.xocl.xpq.msky130_fd_pr__pfet_01v8_lvt[id]
tran 50p 5.64u 0 50p
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ber.dat v(dout) idd

* headroom over bits 300 to 553, the bits that the post compares
let load_sig = v(vdd) - v(xdut.xanalog.outs)
let load_ref = v(vdd) - v(xdut.xanalog.outr)
let sink_vds = v(pdref) - v(xdut.xanalog.xocl.ns)
let rs_drop = v(xdut.xanalog.xocl.ns) - v(xdut.xanalog.xocl.nsw)
let sink_ua = @m.xdut.xanalog.xocl.xms.msky130_fd_pr__nfet_01v8[id] * 1e6
* the kit's pfet gives [id] in tran as positive from source to drain
let pedestal_ua = @m.xdut.xanalog.xocl.xpq.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
* xop_s5 is the op-amp's output-stage source as Magic names it; the schematic calls it xop.s5
let opamp_out_vsd = v(xdut.xanalog.xcore.xop_s5) - v(xdut.xanalog.ctl)
wrdata loop63.dat v(xdut.xanalog.ctl) sink_ua v(pdref)
meas tran load_sig_vsd_min min load_sig from=3u to=5.54u
meas tran load_ref_vsd_min min load_ref from=3u to=5.54u
meas tran pdref_min min v(pdref) from=3u to=5.54u
meas tran sink_vds_min min sink_vds from=3u to=5.54u
meas tran rs_drop_max max rs_drop from=3u to=5.54u
meas tran pedestal_avg_ua avg pedestal_ua from=3u to=5.54u
meas tran ctl_max max v(xdut.xanalog.ctl) from=3u to=5.54u
meas tran opamp_out_vsd_min min opamp_out_vsd from=3u to=5.54u

* the sink needs the average photocurrent plus the pedestal once the loop has settled, so its
* current over the first and the last 20 compared bits shows whether the loop got there
meas tran sink_first_ua avg sink_ua from=3u to=3.2u
meas tran sink_last_ua avg sink_ua from=5.34u to=5.54u
.endc
.end
