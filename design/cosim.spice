* cosim: the sleep controller's RTL under d_cosim through reset, a sleep and a wake at 25 MHz
.include spice/rx_ctl.spice
.include spice/rx_ctl_rtl.spice
.include design/cosim_sequence.spice

xctl clk por_n en ld awake sleep valid vdd 0 rx_ctl
.end
