* henfiber_rx: plastic-optical-fibre receiver front end
.subckt henfiber_rx pd pdref ibias idet en dout ld vdd vss
xbias ibias en ibtia ibop ibob ibld ibrep ibped vdd vss rx_bias
xcore pd pdref outs outr tapo tapi opinp opinn ctl ibtia ibop en enop vdd vss rx_core
xla outs outr lap lan midp midn en vdd vss rx_la
xocl midp midn opinp opinn ctl ctl pdref ibrep ibped en enop vdd vss rx_ocl
xobuf lap lan ibob en dout vdd vss rx_obuf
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
cwenop enop vss 10f
cwb1 ibtia vss 10f
cwb3 ibop vss 10f
cwb4 ibob vss 10f
cwb5 ibld vss 10f
cwb6 ibrep vss 10f
cwb7 ibped vss 10f
.ends henfiber_rx
