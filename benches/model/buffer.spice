* model buffer: rx_obuf driven with the limiter output that the model predicts, then its threshold
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice
* drive.spice: the limiter's two outputs as PWL sources (vinp, vinn) and the .param common
.include drive.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xrefs ibias idet rx_bench_refs
xbias ibias en en 0 ibtia ibop ibob ibld ibrep ibped vdd 0 rx_bias
xobuf inp inn ibob en dout vdd 0 rx_obuf
xload dout 0 vdd 0 rx_bench_loads

* threshold: inn mirrors inp about the common-mode level
vtrip tp common dc 0
vcommon common 0 {common}
etrip tn common tp common -1
xtrip tp tn ibob en dtrip vdd 0 rx_obuf
xtripload dtrip 0 vdd 0 rx_bench_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 20p 330n 0 20p
let drive = v(inp) - v(inn)
wrdata buffer.dat drive v(dout)
dc vtrip -0.03 0.03 0.0002
let threshold = 2 * v(tp, common)
wrdata threshold.dat threshold v(dtrip)
.endc
.end
