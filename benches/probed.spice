* The receiver's analog level wired as in rx_analog, with lines brought out in halves for loop
* probes: the sink's gate line after C_int (ctl at the op-amp and C_int, gate at the sink), and
* both op-amp inputs (sump and sumn at R_int and C_int, opinp and opinn at the op-amp)
* The top level's estimated wire loads (20 to 30 fF a net) are left out here; their poles lie far above
* the loop's 0.1 to 0.3 MHz crossover.
.subckt rx_analog_probed pd pdref ibias idet en awake sleep dout ld ctl gate sump sumn opinp opinn vdd vss
xbias ibias en awake sleep ibtia ibop ibob ibld ibrep ibped vdd vss rx_bias
xpor ibias en por_n vdd vss rx_por
xcore pd pdref outs outr tapo tapi opinp opinn ctl ibtia ibop en awake enop vdd vss rx_core
xla outs outr lap lan midp midn awake vdd vss rx_la
xocl midp midn sump sumn ctl gate pdref ibrep ibped awake enop vdd vss rx_ocl
xobuf lap lan ibob awake dout vdd vss rx_obuf
xldet tapo tapi idet ibld en ld vdd vss rx_ldet
.ends rx_analog_probed
