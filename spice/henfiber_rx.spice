* henfiber_rx: plastic-optical-fibre receiver front end, the analog level and its sleep controller
.subckt henfiber_rx pd pdref ibias idet en clk dout ld valid vdd vss
xanalog pd pdref ibias idet en awake sleep dout ld por_n vdd vss rx_analog
xctl clk por_n en ld awake sleep valid vdd vss rx_ctl
.ends henfiber_rx
