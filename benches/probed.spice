* The receiver's top level wired as in henfiber_rx, with lines brought out in halves for loop
* probes: the sink's gate line after C_int (ctl at the op-amp and C_int, gate at the sink), and
* both op-amp inputs (sump and sumn at R_int and C_int, opinp and opinn at the op-amp)
* The top level's estimated wire loads (20 to 30 fF a net) are left out here; their poles lie far above
* the loop's 0.1 to 0.3 MHz crossover.
.subckt henfiber_rx_probed pd pdref ibias idet en dout ld ctl gate sump sumn opinp opinn vdd vss
xbias ibias en ibtia ibop ibob ibld ibrep ibped vdd vss rx_bias
xcore pd pdref outs outr tapo tapi opinp opinn ctl ibtia ibop en enop vdd vss rx_core
xla outs outr lap lan midp midn en vdd vss rx_la
xocl midp midn sump sumn ctl gate pdref ibrep ibped en enop vdd vss rx_ocl
xobuf lap lan ibob en dout vdd vss rx_obuf
xldet tapo tapi idet ibld en ld vdd vss rx_ldet
.ends henfiber_rx_probed
