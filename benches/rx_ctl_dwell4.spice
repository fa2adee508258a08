* rx_ctl_rtl with a dwell of 4 clocks in place of 128, for the ld bench (make cosim builds it)
* The ld bench needs the receiver asleep before its ramp. On kit cells the full dwell of 132
* clocks costs about 2200 time points, 12 CPU-s a run over the bench's 404 runs, while the dwell's
* length has no part in the thresholds. The product's 128 clocks are proven by the controller's
* testbench and in the wake bench.
.model rx_ctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rx_ctl_dwell4.vvp"]
+ delay=0.5n
