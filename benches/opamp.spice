* opamp: the offset op-amp's own loop through C_int, with the integrator network, sink and wiring of the receiver
.include benches/fixture.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vdd}
iop vref ibop 10u
rop ibop 0 10meg
irep vref ibrep 20u
rrep ibrep 0 10meg
iped ibped 0 10u
rped ibped 0 10meg

* limiter outputs at their common mode through the 1.3 kOhm loads; the sink's drain at pdref
vcm cm 0 {vdd - 0.3}
rlp lap cm 1.3k
rln lan cm 1.3k
cwl1 lap 0 30f
cwl2 lan 0 30f
vpdref pdref 0 0.65

* the probe sits between C_int and the op-amp's inverting input, where the gate is a far
* higher impedance than C_int and R_int
xocl lap lan opinp opinn ctl ctl pdref ibrep ibped en enop vdd 0 rx_ocl
vprobe innop opinn dc 0 ac 1
xop opinp innop ctl ibop en enop vdd 0 rx_opamp
cwc ctl 0 20f
cwp opinp 0 10f
cwn innop 0 10f

* DC path standing in for the offset loop: puts ctl 0.72 V below the common mode, as in the
* receiver, and is open at every frequency of the sweep
ldc ctl shift 1g
vshift innop shift 0.72

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
ac dec 40 1k 1g
let tloop = -v(opinn) / v(innop)
let tmag = mag(tloop)
let tphase = 180 / pi * cph(tloop)
wrdata opamp.dat tmag tphase
.endc
.end
