* ld: light-detect thresholds from a slow ramp of the average photocurrent, up asleep then down awake
.include spice/henfiber_rx.spice
.include spice/rx_analog.spice
.include spice/rx_ctl.spice
.include benches/rx_ctl_dwell4.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
.csparam vdd_level={vdd}
ven en 0 pwl(0 0 0.5n {vdd})
xrefs ibias idet rx_bench_refs
* 0 to 10 uA and back. A transient keeps the comparator's state, which DC sweeps lost whenever
* a point fell back to gmin stepping. The ramp runs at 10 nA/us, where light detect lags by
* about 0.02 uA, from 3.5 to 8.1 uA on the way up and from 7.5 to 1.9 uA on the way down, which holds
* every assert inside the 4 to 8 uA window and every release of such an assert with a hysteresis
* from 1 to 2 uA. Elsewhere it runs ten times as fast. Each slow stretch starts 0.5 uA (16 time
* constants) ahead of the thresholds it is for, so the taps have caught up with the slower
* rate, and an assert below 3.5 uA still reads below 4 uA.
vlight light 0 pwl(0 0 35u 3.5u 495u 8.1u 514u 10u 539u 7.5u 1099u 1.9u 1118u 0)
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
* The controller is built with a dwell of 4 clocks (benches/rx_ctl_dwell4.spice). The clock runs
* for 8 cycles from 5.5 us, once light detect has settled after en, so the dwell puts the
* receiver to sleep in the dark at about 6 us and the assert is measured asleep. ld wakes it
* with no clock, and the release is measured awake.
xclk clk rx_bench_clock delay=5.5u cycles=8
xdut pd pdref ibias idet en clk dout ld valid vdd 0 henfiber_rx
xload dout ld vdd 0 rx_bench_loads
xvload valid vdd 0 rx_bench_valid_load

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ld) v(light) v(xdut.sleep)
* The ramp is read at 2 us steps (0.02 uA): against 1 us steps no threshold moved by more than
* 0.015 uA at the four corners (doc/step-study.md, The sleep mode).
tran 2u 1118u 0 2u
wrdata ramp.dat v(light) v(ld)
let half = vdd_level / 2
meas tran t_assert when v(ld)=$&half rise=1
let t_before = t_assert - 2u
meas tran sleep_before find v(xdut.sleep) at=$&t_before
let asleep_at_assert = 0
if sleep_before > half
  let asleep_at_assert = 1
end
echo "asleep_at_assert = $&asleep_at_assert"
.endc
.end
