* cosim_gates: the flow's gate-level controller on kit transistors through reset, a sleep and a wake at 25 MHz
.include build/cosim/rx_ctl_gates.spice
.include design/cosim_sequence.spice

xctl clk por_n en ld awake sleep valid vdd 0 rx_ctl_gates
.end
