* ldsleep: light detect's thresholds from the ld bench's ramp, asleep throughout and awake throughout
.include spice/rx_analog.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
.csparam vdd_level={vdd}
ven en 0 {vdd}
.param awake_level=0
vawake awake 0 {awake_level}
vsleep sleep 0 {vdd - awake_level}
xrefs ibias idet rx_bench_refs
vlight light 0 pwl(0 0 35u 3.5u 495u 8.1u 514u 10u 539u 7.5u 1099u 1.9u 1118u 0)
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.option klu
.control
set num_threads=1
save v(ld) v(light) i(vsup)
foreach mode 0 1
  if $mode = 1
    alterparam awake_level = $&vdd_level
    reset
  end
  tran 1u 1118u 0 1u
  meas tran t_assert when v(ld)=0.9 rise=1
  meas tran t_release when v(ld)=0.9 fall=1
  meas tran assert_ua find v(light) at=t_assert
  meas tran release_ua find v(light) at=t_release
  meas tran idd_dark find i(vsup) at=20u
  let idd_dark_ua = -idd_dark * 1e6
  echo "awake=$mode idd_dark_ua = $&idd_dark_ua"
  let a = assert_ua * 1e6
  let r = release_ua * 1e6
  echo "awake=$mode assert_ua = $&a release_ua = $&r"
end
.endc
.end
