# The gate-level controller's edges fell between time steps

The first run of design/cosim_gates.spice took steps of 0.4 to 0.7 ns across every input edge,
so a cell's 50 ps transition was never resolved: awake seemed to rise 0.2 ns before ld reached
half the supply, and the measure of awake falling after en found nothing. At ngspice's default
trtol of 7 the truncation error estimate let those steps stand. The cosim decks now set trtol=1,
which XSPICE sets for itself in the d_cosim deck anyway, and the same delays read 0.6 to 1.3 ns.
