* startup: limiter bias after a supply ramp with en tied high, and after en rises
.include spice/henfiber_rx.spice
.include spice/rx_analog.spice
.include spice/rx_ctl.spice
.include spice/rx_ctl_rtl.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

* Three receivers in one transient, since the controller's Icarus holds one analysis a run.
* The receiver with its controller sees the supply ramp over 1 us with en tied to it. The other
* two are the analog level with awake following en, as the controller passes it once en and
* the supply are up: one has the supply on and en rising at 0.5 us, the other the supply on
* and en high, with its bias core pulled into conduction during the operating point and
* released at 50 ns, for the settled reference.

* supply ramp
vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 1
xrefs ibias idet rx_bench_refs
vlight light 0 10u
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
* The clock is held low: the controller takes the supply ramp through its power-on reset and
* passes awake with no clock, and the bench reads only the limiter's bias.
xclk clk rx_bench_clock_low
xdut pd pdref ibias idet vdd clk dout ld valid vdd 0 henfiber_rx
xload dout ld vdd 0 rx_bench_loads
xvload valid vdd 0 rx_bench_valid_load

* en rising
vsupe vdde 0 {vdd}
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})
xrefse ibiase idete rx_bench_refs
xpde pde 0 light 0 photodiode
xdume pdrefe 0 photodiode_dark
xmodee en awakee sleepe vdde 0 rx_bench_mode
xen pde pdrefe ibiase idete en awakee sleepe doute lde porne vdde 0 rx_analog
xloade doute lde vdde 0 rx_bench_loads

* settled reference
vsupr vddr 0 {vdd}
xrefsr ibiasr idetr rx_bench_refs
xpdr pdr 0 light 0 photodiode
xdumr pdrefr 0 photodiode_dark
xmoder vddr awaker sleepr vddr 0 rx_bench_mode
xref pdr pdrefr ibiasr idetr vddr awaker sleepr doutr ldr pornr vddr 0 rx_analog
xloadr doutr ldr vddr 0 rx_bench_loads
ikick xref.xla.xbias.nb 0 pwl(0 20u 50n 20u 60n 0)

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vdd) v(en) v(vdde) v(vddr) v(xdut.xanalog.lap) v(xdut.xanalog.lan) v(xen.lap) v(xen.lan) v(xref.lap) v(xref.lan) v(xen.xocl.preset) v(xen.xcore.xop_tail)
* 3 us: the slowest run settles 1.2 us in, and 4 us gave the same figures to the printed digit
tran 2n 3u 0 2n
let bias = v(vdd) - (v(xdut.xanalog.lap) + v(xdut.xanalog.lan)) / 2
wrdata ramp.dat v(vdd) v(en) bias
let bias = v(vdde) - (v(xen.lap) + v(xen.lan)) / 2
wrdata enable.dat v(vdd) v(en) bias
let bias = v(vddr) - (v(xref.lap) + v(xref.lan)) / 2
wrdata reference.dat v(vdd) v(en) bias

* op-amp tail during the preset after en rises
* xop_tail is the tail node as Magic names it; the schematic calls it xop.tail
meas tran preset_start when v(xen.xocl.preset)={vdd / 2} rise=1
meas tran preset_end when v(xen.xocl.preset)={vdd / 2} fall=1 td=$&preset_start
let preset_us = (preset_end - preset_start) * 1e6
meas tran opamp_tail_vds_min min v(xen.xcore.xop_tail) from=$&preset_start to=$&preset_end
echo "preset_us = $&preset_us"
.endc
.end
