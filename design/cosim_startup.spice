* The cosim decks' start-up cases with the clock stopped, around an instance xctl of a controller

* start 1: en low; 2: por_n low; 3: ld high; 4: ld low, with the others high
.param start = 1
vsup vdd 0 {vdd}
vclk clk 0 0
vpor por_n 0 {start == 2 ? 0 : vdd}
ven en 0 {start == 1 ? 0 : vdd}
vld ld 0 {start == 3 ? vdd : 0}

cawake awake 0 20f
csleep sleep 0 20f
cvalid valid 0 20f
.option trtol=1 klu

* One transient only, because the Icarus runtime cannot start twice in a run. Its first point
* is the operating point.
.control
set num_threads=1
tran 10p 20n
meas tran awake_op find v(awake) at=0
meas tran sleep_op find v(sleep) at=0
meas tran valid_op find v(valid) at=0
meas tran awake_20ns find v(awake) at=20n
meas tran sleep_20ns find v(sleep) at=20n
meas tran valid_20ns find v(valid) at=20n
meas tran supply find v(vdd) at=20n
.endc
