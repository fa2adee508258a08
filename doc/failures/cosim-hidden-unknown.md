# An unknown controller output showed as 0

Started with en, por_n high and ld low, the RTL's flops never see a reset edge, so awake, sleep
and valid are x in Icarus. The deck still showed all three at 0: d_cosim starts its outputs at
0, and Icarus reports an output only when it changes, which an output that is x from time 0
never does. rtl/rx_ctl_cosim.sv, the shell that `make cosim` compiles around the controller,
holds its outputs at 0 for the first picosecond, so that the x arrives as a change. The bridge
then drives it at vdd/2 (design/cosim_start.spice, start 3 and 4).
