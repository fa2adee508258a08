# The controller went dead after an op before the transient

A deck that ran `op` and then `tran` got "This VVP simulation has already run and can not be
reused" and a controller with no ports in the transient. Each analysis sets the circuit up again,
and Icarus's runtime, one library with global state, runs once per process. The cosim decks run
one transient and read the operating point from its first point.
