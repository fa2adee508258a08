* rx_analog: the receiver's analog level, enabled by en and woken by awake
.subckt rx_analog pd pdref ibias idet en awake sleep dout ld por_n vdd vss
xbias ibias en awake sleep ibtia ibop ibob ibld ibrep ibped vdd vss rx_bias
xpor ibias en por_n vdd vss rx_por
xcore pd pdref outs outr tapo tapi opinp opinn ctl ibtia ibop en awake enop vdd vss rx_core
xla outs outr lap lan midp midn awake vdd vss rx_la
xocl midp midn opinp opinn ctl ctl pdref ibrep ibped awake enop vdd vss rx_ocl
xobuf lap lan ibob awake dout vdd vss rx_obuf
xldet tapo tapi idet ibld en ld vdd vss rx_ldet

* estimated wire loads between blocks
cwouts outs vss 20f
cwoutr outr vss 20f
cwlap lap vss 30f
cwlan lan vss 30f
cwmidp midp vss 20f
cwmidn midn vss 20f
cwctl ctl vss 20f
cwop opinp vss 10f
cwon opinn vss 10f
cwtapo tapo vss 20f
cwtapi tapi vss 20f
cwpd pd vss 30f
cwpdref pdref vss 30f
cwen en vss 30f
cwawake awake vss 30f
cwsleep sleep vss 10f
cwpor por_n vss 10f
cwenop enop vss 10f
cwb1 ibtia vss 10f
cwb3 ibop vss 10f
cwb4 ibob vss 10f
cwb5 ibld vss 10f
cwb6 ibrep vss 10f
cwb7 ibped vss 10f
.ends rx_analog
