* Bench fixture: reference currents through 10 MOhm and 1 pF, and the output loads

.subckt rx_bench_refs ibias idet
vref vref 0 {vdd}
iib vref ibias 20u
rib ibias 0 10meg
cib ibias 0 1p
iid vref idet 6u
rid idet 0 10meg
cid idet 0 1p
.ends rx_bench_refs

* each output drives a kit buffer input and 20 fF
.subckt rx_bench_loads dout ld vdd vss
xbd dout vss vss vdd vdd doutb sky130_fd_sc_hd__buf_2
cld dout vss 20f
xbl ld vss vss vdd vdd ldb sky130_fd_sc_hd__buf_2
cll ld vss 20f
.ends rx_bench_loads
