* rx_core: the TIA pair and the offset op-amp, drawn as one block
.subckt rx_core pd pdref outs outr rfo opinp opinn ctl ibs ibr ibop en enop vdd vss
xtias pd outs rfo ibs en vdd vss rx_tia
xtiar pdref outr rfor ibr en vdd vss rx_tia
xop opinp opinn ctl ibop en enop vdd vss rx_opamp

* estimated wire loads inside the core
cwos outs vss 15f
cwor outr vss 15f
cwrf rfor vss 5f
.ends rx_core
