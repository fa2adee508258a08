* opamp: the offset op-amp's own loop through C_int, loaded as in the receiver
.include benches/fixture.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vdd}
iib vref ib 10u
rib ib 0 10meg

* limiter outputs at their common mode, 1.5 kOhm each
vcm cm 0 {vdd - 0.35}
rlp lap cmp 1.5k
rln lan cm 1.5k

* integrator network as in rx_ocl; the probe sits between C_int and the op-amp's
* inverting input, where the gate is a far higher impedance than C_int and R_int
xrip lap inp 0 sky130_fd_pr__res_high_po w=0.35 l=900
xrin lan inn 0 sky130_fd_pr__res_high_po w=0.35 l=900
xcip inp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin out inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vprobe innop inn dc 0 ac 1

* sink gate, R_S and wire as in the receiver
xms drain out ns 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs ns 0 0 sky130_fd_pr__res_high_po w=1.41 l=14
vdrain drain 0 0.65
cw out 0 30f

xop inp innop out ib en en vdd 0 rx_opamp

* DC servo standing in for the offset loop: holds the output at 0.8 V, open above 1 uHz
rsv out svf 1g
csv svf 0 1
vtarget tgt 0 0.8
eservo cmp cm svf tgt -100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
print v(out) v(inp) v(inn)
ac dec 40 1k 1g
let tloop = -v(inn) / v(innop)
let tmag = mag(tloop)
let tphase = 180 / pi * cph(tloop)
wrdata opamp.dat tmag tphase
.endc
.end
