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

* The same references from a supply that ramps (supply): each is at its full current from {vdd}
* up, in proportion to the supply below that, and gives out as its pin comes within 0.2 V of the
* supply, as a pfet mirror would.
.subckt rx_bench_refs_ramped ibias idet supply
bib supply ibias i = 20u * min(1, max(0, v(supply)) / {vdd}) * min(1, max(0, v(supply) - v(ibias)) / 0.2)
rib ibias 0 10meg
cib ibias 0 1p
bid supply idet i = 6u * min(1, max(0, v(supply)) / {vdd}) * min(1, max(0, v(supply) - v(idet)) / 0.2)
rid idet 0 10meg
cid idet 0 1p
.ends rx_bench_refs_ramped

* each output drives a kit buffer input and 20 fF
.subckt rx_bench_loads dout ld vdd vss
xbd dout vss vss vdd vdd doutb sky130_fd_sc_hd__buf_2
cld dout vss 20f
xbl ld vss vss vdd vdd ldb sky130_fd_sc_hd__buf_2
cll ld vss 20f
.ends rx_bench_loads

* the analog level's mode lines from kit cells, where no logic acts: mode high is awake, low asleep
.subckt rx_bench_mode mode awake sleep vdd vss
xawake mode vss vss vdd vdd awake sky130_fd_sc_hd__buf_1
xsleep mode vss vss vdd vdd sleep sky130_fd_sc_hd__inv_1
.ends rx_bench_mode

* the host clock, 25 MHz with 1 ns edges through 50 Ohm: cycles pulses from delay, low before and after
.subckt rx_bench_clock clk params: delay=0 cycles=1e9
vclk raw 0 pulse(0 {vdd} {delay} 1n 1n 19n 40n {cycles})
rclk raw clk 50
.ends rx_bench_clock

* valid drives a kit buffer input and 20 fF, as dout and ld do
.subckt rx_bench_valid_load valid vdd vss
xbv valid vss vss vdd vdd validb sky130_fd_sc_hd__buf_2
clv valid vss 20f
.ends rx_bench_valid_load

* the host clock held low
.subckt rx_bench_clock_low clk
rclk clk 0 50
.ends rx_bench_clock_low
