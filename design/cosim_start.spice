* cosim_start: the RTL controller's outputs at the operating point and just after, clock stopped
.include spice/rx_ctl.spice
.include spice/rx_ctl_rtl.spice
.include design/cosim_startup.spice

xctl clk por_n en ld awake sleep valid vdd 0 rx_ctl

* the logic's own levels at the bridge, as a share of vdd: 0, 1, or 0.5 for unknown
.control
meas tran awake_bridge find v(xctl.awake_out) at=20n
meas tran sleep_bridge find v(xctl.sleep_out) at=20n
meas tran valid_bridge find v(xctl.valid_out) at=20n
let awake_level = awake_bridge / supply
let sleep_level = sleep_bridge / supply
let valid_level = valid_bridge / supply
echo "awake_level = $&awake_level"
echo "sleep_level = $&sleep_level"
echo "valid_level = $&valid_level"
.endc
.end
