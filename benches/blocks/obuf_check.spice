* rx_obuf block check, run by tools/blocks/obuf_check.py after a corner header

.include ../../spice/rx_obuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* full=0 runs the offset sweep alone, for mismatch samples
.csparam full=1
.param amp=0.03
.csparam half={vdd/2}
.csparam cm_low={vdd-0.45}
.csparam cm_mid={vdd-0.3}
.csparam cm_high={vdd-0.2}

* supplies, the load cell on its own rail so i(vdd) is the block alone
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 {vdd}

* bias current with the mirror's output impedance
iib 0 ib 10u
rib ib 0 10meg
cib ib 0 1p

* limiter output: runs of 1 to 7 bits at 100 Mb/s, 1.5 ns edges, from 10 ns
* 101100111000111100001111100000111111000000111111100000001011111110100000001011010010
vpat pattern 0 pwl(0n 0 10n 0 10.75n 1 20n 1 21.5n -1 30n -1 31.5n 1 50n 1 51.5n -1 70n -1
+ 71.5n 1 100n 1 101.5n -1 130n -1 131.5n 1 170n 1 171.5n -1 210n -1 211.5n 1 260n 1 261.5n -1
+ 310n -1 311.5n 1 370n 1 371.5n -1 430n -1 431.5n 1 500n 1 501.5n -1 570n -1 571.5n 1 580n 1
+ 581.5n -1 590n -1 591.5n 1 660n 1 661.5n -1 670n -1 671.5n 1 680n 1 681.5n -1 750n -1 751.5n 1
+ 760n 1 761.5n -1 770n -1 771.5n 1 790n 1 791.5n -1 800n -1 801.5n 1 810n 1 811.5n -1 830n -1
+ 831.5n 1 840n 1 841.5n -1 850n -1)
vcm cm 0 {vdd-0.3}
esig_p source_p1 cm pattern 0 {amp/4}
esig_n source_n1 cm pattern 0 {-amp/4}

* vstep is half the differential DC step, mirrored onto the other side
vstep source_p source_p1 dc 0 ac 0.5
emirror source_n source_n1 source_p source_p1 -1

* LA3 loads and wire, with a sense source at each pin
rsource_p source_p wire_p 1.2k
rsource_n source_n wire_n 1.2k
cwire_p wire_p 0 50f
cwire_n wire_n 0 50f
vsense_p wire_p inp 0
vsense_n wire_n inn 0

xobuf inp inn ib en dout vdd 0 rx_obuf
xload dout 0 0 vdd_load vdd_load load_x sky130_fd_sc_hd__buf_2
cload dout 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trip point
dc vstep -0.015 0.015 0.0001
let vdiff = 2*v(source_p,source_p1)
meas dc trip find vdiff when v(dout)=half
if full = 0
  quit
end

* trip point at the ends of the common-mode range
alter vcm dc = cm_low
dc vstep -0.015 0.015 0.0001
let vdiff = 2*v(source_p,source_p1)
meas dc trip_cm_low find vdiff when v(dout)=half
alter vcm dc = cm_high
dc vstep -0.015 0.015 0.0001
let vdiff = 2*v(source_p,source_p1)
meas dc trip_cm_high find vdiff when v(dout)=half
alter vcm dc = cm_mid

* operating point at balance
op
print v(ib) v(xobuf.pre_tail) v(xobuf.ota_tail) v(xobuf.pre_p) v(xobuf.diode_p) v(xobuf.fold) v(xobuf.ota_out) v(xobuf.nand_out)
print -i(vdd)

* input capacitance at 50 MHz, differential drive and then inn held
ac lin 1 50meg 50meg
let cin_diff = imag(i(vsense_p)/v(inp))/(2*pi*frequency)
print cin_diff
alter @emirror[gain] = 0
ac lin 1 50meg 50meg
let cin_single = imag(i(vsense_p)/v(inp))/(2*pi*frequency)
print cin_single
alter @emirror[gain] = -1

* pattern at 30 mV and 600 mV peak to peak differential
alter @esig_p[gain] = 0.0075
alter @esig_n[gain] = -0.0075
tran 10p 850n 0 20p
let vdiff = v(source_p) - v(source_n)
let idd = -i(vdd)
wrdata tran_30mv.txt vdiff v(dout) idd
alter @esig_p[gain] = 0.15
alter @esig_n[gain] = -0.15
tran 10p 850n 0 20p
let vdiff = v(source_p) - v(source_n)
let idd = -i(vdd)
wrdata tran_600mv.txt vdiff v(dout) idd

* disabled, with the bias current still flowing into ib
alter ven dc = 0
tran 1n 400n
let idd = -i(vdd)
wrdata tran_off.txt v(dout) idd
.endc

.end
