* sleep_op: the analog level asleep in the dark, supply current branch by branch, and its light-detect
* operating point asleep and awake at 0, 3, 6, 10 and 63 uA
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
vlight light 0 0
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
op
let total = -i(vsup) * 1e6
let tia_load = @m.xdut.xcore.xtias.xmload.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let tia_follower = @m.xdut.xcore.xtias.xm2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let ref_tia = (@m.xdut.xcore.xtiar.xmload.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xtiar.xm2.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let tia_bias = (@m.xdut.xcore.xbias.xmbp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmp8.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let sleep_ref = @m.xdut.xbias.xmp7.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let pmos_ref = @m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let ld_bias = @m.xdut.xldet.xcompare.xsrcdiode.msky130_fd_pr__pfet_01v8[id] * 1e6
let ld_followers = (@m.xdut.xldet.xfollowo.xsrc.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xldet.xfollowi.xsrc.msky130_fd_pr__pfet_01v8[id]) * 1e6
let ld_copies = (@m.xdut.xldet.xcompare.xflipdiodeo.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xldet.xcompare.xflipdiodei.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let ld_comparator = (@m.xdut.xldet.xcompare.xflipouto.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xldet.xcompare.xflipouti.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let por = (@m.xdut.xpor.xmp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xpor.xmq.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xpor.xgp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let rest = total - tia_load - tia_follower - ref_tia - tia_bias - sleep_ref - pmos_ref - ld_bias - ld_followers - ld_copies - ld_comparator - por
echo "sleep_total_ua = $&total"
echo "sleep_tia_load_ua = $&tia_load"
echo "sleep_tia_follower_ua = $&tia_follower"
echo "sleep_ref_tia_ua = $&ref_tia"
echo "sleep_tia_bias_ua = $&tia_bias"
echo "sleep_reference_ua = $&sleep_ref"
echo "sleep_pmos_reference_ua = $&pmos_ref"
echo "sleep_ld_bias_ua = $&ld_bias"
echo "sleep_ld_followers_ua = $&ld_followers"
echo "sleep_ld_copies_ua = $&ld_copies"
echo "sleep_ld_comparator_ua = $&ld_comparator"
echo "sleep_por_ua = $&por"
echo "sleep_rest_ua = $&rest"

foreach mode 0 1
  if $mode = 1
    alterparam awake_level = $&vdd_level
    reset
  end
  foreach light 0 3u 6u 10u 63u
    alter vlight dc = $light
    op
    let idd_ua = -i(vsup) * 1e6
    let in_v = v(pd)
    let drop_mv = (v(xdut.tapo) - v(xdut.tapi)) * 1000
    let srco_v = v(xdut.xldet.src_o)
    let srci_v = v(xdut.xldet.src_i)
    let drno_v = v(xdut.xldet.drn_o)
    let drni_v = v(xdut.xldet.drn_i)
    let outs_v = v(xdut.outs)
    echo "awake=$mode light=$light idd_ua=$&idd_ua in=$&in_v drop_mv=$&drop_mv srco=$&srco_v srci=$&srci_v drno=$&drno_v drni=$&drni_v outs=$&outs_v"
  end
end
.endc
.end
