* cosim_start_gates: the gate-level controller's outputs at the operating point and just after, clock stopped
.include build/cosim/rx_ctl_gates.spice
.include design/cosim_startup.spice

xctl clk por_n en ld awake sleep valid vdd 0 rx_ctl_gates
.end
