* The cosim decks' sequence and checks, around an instance xctl of a controller

* 25 MHz host clock from a 50 Ohm driver with 1 ns edges. It runs from 20 ns to 6.4 us, stops,
* and runs again from 7.54 us on the same grid of edges.
vsup vdd 0 {vdd}
vclkrun clkrun 0 pulse(0 {vdd} 20n 1n 1n 19n 40n 160)
vclkwake clkdrive clkrun pulse(0 {vdd} 7540n 1n 1n 19n 40n 50)
rclk clkdrive clk 50
cclk clk 0 5f

* power-on reset, enable and light detect, each edge between two clock edges
vpor por_n 0 pwl(0 0 200n 0 201n {vdd})
ven en 0 pwl(0 0 400n 0 401n {vdd} 9320n {vdd} 9321n 0)
vld ld 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 7000n 0 7001n {vdd})

* each output drives a wire and a few gates
cawake awake 0 20f
csleep sleep 0 20f
cvalid valid 0 20f

* A transistor-level cell's edges need trtol=1, which XSPICE also sets for itself, so both
* decks run at the same tolerance.
.option trtol=1 klu

.control
set num_threads=1
save vdd clk por_n en ld awake sleep valid
tran 1n 9.6u

meas tran supply find v(vdd) at=10n
let half = supply / 2
let period = 40e-9

* A clock count includes the first edge after the event.

* awake at enable, and valid VALID clocks after the reset's release
meas tran t_en_rise when v(en)=$&half rise=1
meas tran t_awake_rise when v(awake)=$&half rise=1
meas tran t_reset_edge when v(clk)=$&half rise=1 td=$&t_en_rise
meas tran t_valid_rise when v(valid)=$&half rise=1
let awake_on_ns = (t_awake_rise - t_en_rise) * 1e9
let valid_reset_clocks = floor((t_valid_rise - t_reset_edge) / period + 0.5) + 1
echo "awake_on_ns = $&awake_on_ns"
echo "valid_reset_clocks = $&valid_reset_clocks"

* sleep DWELL clocks and the pipeline after ld falls, awake and valid falling with it
meas tran t_ld_fall when v(ld)=$&half fall=1
meas tran t_dwell_edge when v(clk)=$&half rise=1 td=$&t_ld_fall
meas tran t_sleep_rise when v(sleep)=$&half rise=1
meas tran t_awake_fall when v(awake)=$&half fall=1
meas tran t_valid_fall when v(valid)=$&half fall=1
let sleep_clocks = floor((t_sleep_rise - t_dwell_edge) / period + 0.5) + 1
let awake_off_lag_ns = (t_awake_fall - t_sleep_rise) * 1e9
let valid_off_lag_ns = (t_valid_fall - t_awake_fall) * 1e9
echo "sleep_clocks = $&sleep_clocks"
echo "awake_off_lag_ns = $&awake_off_lag_ns"
echo "valid_off_lag_ns = $&valid_off_lag_ns"

* asleep with the clock stopped, then ld wakes it with no clock
meas tran clk_stopped_max max v(clk) from=6.5u to=7.5u
meas tran awake_asleep find v(awake) at=6.95u
meas tran sleep_asleep find v(sleep) at=6.95u
meas tran t_ld_rise when v(ld)=$&half rise=1 td=6u
meas tran t_wake when v(awake)=$&half rise=1 td=$&t_ld_rise
meas tran t_sleep_fall when v(sleep)=$&half fall=1
let wake_ns = (t_wake - t_ld_rise) * 1e9
let sleep_clear_ns = (t_sleep_fall - t_ld_rise) * 1e9
echo "wake_ns = $&wake_ns"
echo "sleep_clear_ns = $&sleep_clear_ns"

* valid VALID_WAKE clocks after the clock returns to the woken controller
meas tran t_wake_edge when v(clk)=$&half rise=1 td=$&t_wake
meas tran t_valid_wake when v(valid)=$&half rise=1 td=$&t_wake
let valid_wake_clocks = floor((t_valid_wake - t_wake_edge) / period + 0.5) + 1
echo "valid_wake_clocks = $&valid_wake_clocks"

* en low forces awake and valid low at once
meas tran t_en_fall when v(en)=$&half fall=1
meas tran t_awake_off when v(awake)=$&half fall=1 td=$&t_en_fall
meas tran t_valid_off when v(valid)=$&half fall=1 td=$&t_en_fall
meas tran awake_disabled find v(awake) at=9.55u
meas tran valid_disabled find v(valid) at=9.55u
let disable_awake_ns = (t_awake_off - t_en_fall) * 1e9
let disable_valid_ns = (t_valid_off - t_en_fall) * 1e9
echo "disable_awake_ns = $&disable_awake_ns"
echo "disable_valid_ns = $&disable_valid_ns"
rusage totalcputime
.endc
