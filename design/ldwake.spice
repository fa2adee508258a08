* ldwake: light detect's assert delay at 10 uA asleep and at 8 uA awake, settled in the dark, light from 1 us
.include spice/rx_analog.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
.csparam vdd_level={vdd}
ven en 0 {vdd}
.param awake_level=0 light_level=10u
vawake awake 0 {awake_level}
vsleep sleep 0 {vdd - awake_level}
xrefs ibias idet rx_bench_refs
vlight light 0 pwl(0 0 1u 0 1.0005u {light_level})
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
save v(ld) v(light) v(pd) v(xdut.xcore.rfo) v(xdut.tapo) v(xdut.tapi) v(xdut.xldet.src_o) v(xdut.xldet.src_i) v(xdut.xldet.drn_o) v(xdut.xldet.drn_i) v(xdut.xldet.xcompare.flip_o) v(xdut.xldet.xcompare.flip_i) v(xdut.xldet.xcompare.cmp) v(xdut.xldet.xcompare.sinkref)
foreach mode 0 1
  if $mode = 1
    alterparam awake_level = $&vdd_level
    alterparam light_level = 8u
    reset
  end
  tran 10n 12u 0 10n
  meas tran t_assert when v(ld)=0.9 rise=1
  let delay_us = (t_assert - 1u) * 1e6
  echo "awake=$mode delay_us = $&delay_us"
  if $mode = 0
    let tap = (v(xdut.tapo) - v(xdut.tapi)) * 1000
    let rv = (v(xdut.xldet.src_o) - v(xdut.xldet.src_i)) * 1000
    set wr_singlescale
    let rf = (v(xdut.xcore.rfo) - v(pd)) * 1000
    wrdata wave.dat rf tap rv v(xdut.xldet.drn_o) v(xdut.xldet.drn_i) v(xdut.xldet.xcompare.flip_o) v(xdut.xldet.xcompare.flip_i) v(xdut.xldet.xcompare.cmp) v(xdut.xldet.xcompare.sinkref) v(ld)
  end
end
.endc
.end
