* rx_ctl_rtl: the controller's RTL as built by `make cosim`, for spice/rx_ctl.spice
.model rx_ctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rx_ctl.vvp"]
+ delay=0.5n
