* core: each drawn TIA's closed-loop transimpedance with the photodiode, its dummy and LA1 as load
.include spice/rx_core.spice
.include spice/rx_la.spice
.include spice/rx_la_stage.spice
.include spice/rx_la_out.spice
.include spice/rx_gmbias.spice
.include benches/photodiode.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vawake awake 0 {vdd}
venop enop 0 {vdd}

* bias currents through 10 MOhm and 1 pF, as in benches/fixture.spice
vref vref 0 {vdd}
iibt vref ibtia 22.5u
ribt ibtia 0 10meg
cibt ibtia 0 1p
iibo vref ibop 10u
ribo ibop 0 10meg
cibo ibop 0 1p

* the op-amp idles at its input common mode
vcm opinp 0 {vdd - 0.3}
rcm opinp opinn 1k

vlight light 0 10u
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
iins pd 0 dc 0 ac 1
iinr pdref 0 dc 0 ac 0
xdut pd pdref outs outr tapo tapi opinp opinn ctl ibtia ibop en awake enop vdd 0 rx_core
xla outs outr lap lan midp midn awake vdd 0 rx_la

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
ac dec 50 100k 2g
let zts = mag(v(outs))
wrdata core_sig.dat zts
alter @iins[acmag]=0
alter @iinr[acmag]=1
ac dec 50 100k 2g
let ztr = mag(v(outr))
wrdata core_ref.dat ztr
.endc
.end
