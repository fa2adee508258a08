* The receiver's top level wired as in henfiber_rx, with the sink's gate line after C_int
* brought out in two halves (ctl at the op-amp and C_int, gate at the sink) for a loop probe
* The top level's estimated wire loads (20 to 30 fF a net) are left out here; their poles lie far above
* the loop's 0.1 to 0.3 MHz crossover.
.subckt henfiber_rx_probed pd pdref ibias idet en dout ld ctl gate vdd vss
xbias ibias en ibtias ibtiar ibop ibob ibld ibrep ibped vdd vss rx_bias
xcore pd pdref outs outr rfo opinp opinn ctl ibtias ibtiar ibop en enop vdd vss rx_core
xla outs outr lap lan en vdd vss rx_la
xocl lap lan opinp opinn ctl gate pdref ibrep ibped en enop vdd vss rx_ocl
xobuf lap lan ibob en dout vdd vss rx_obuf
xldet rfo pd idet ibld en ld vdd vss rx_ldet
.ends henfiber_rx_probed
