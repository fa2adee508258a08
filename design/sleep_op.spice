* sleep_op: the analog level asleep and awake at 0, 6, 10 and 63 uA of light, operating points
.include spice/rx_analog.spice
.include spice/rx_la.spice
.include spice/rx_ldet.spice
.include spice/rx_core.spice
.include benches/photodiode.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
.csparam vdd_level={vdd}
ven en 0 {vdd}
vawake awake 0 0
vsleep sleep 0 {vdd}
xrefs ibias idet rx_bench_refs
vlight light 0 0
xpd pd 0 light 0 photodiode
xdum pdref 0 photodiode_dark
xdut pd pdref ibias idet en awake sleep dout ld por_n vdd 0 rx_analog
xload dout ld vdd 0 rx_bench_loads

.control
set num_threads=1
foreach mode asleep awake
  if $mode eq awake
    alter vawake dc = $&vdd_level
    alter vsleep dc = 0
  end
  foreach light 0 3u 6u 10u 63u
    if $mode eq awake
      if $light ne 0
        continue
      end
    end
    alter vlight dc = $light
    op
    let idd_ua = -i(vsup) * 1e6
    let in_v = v(pd)
    let tapo_v = v(xdut.tapo)
    let drop_mv = (v(xdut.tapo) - v(xdut.tapi)) * 1000
    let srco_v = v(xdut.xldet.src_o)
    let srci_v = v(xdut.xldet.src_i)
    let drno_v = v(xdut.xldet.drn_o)
    let drni_v = v(xdut.xldet.drn_i)
    let ld_v = v(ld)
    let por_v = v(por_n)
    let outs_v = v(xdut.outs)
    if $light eq 0
      echo "branch load_s $&@m.xdut.xcore.xtias.xmload.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch load_r $&@m.xdut.xcore.xtiar.xmload.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch fol_s $&@m.xdut.xcore.xtias.xmfs.msky130_fd_pr__nfet_01v8[id]"
      echo "branch fol_r $&@m.xdut.xcore.xtiar.xmfs.msky130_fd_pr__nfet_01v8[id]"
      echo "branch m1_s $&@m.xdut.xcore.xtias.xm1.msky130_fd_pr__nfet_01v8[id]"
      echo "branch m2_s $&@m.xdut.xcore.xtias.xm2.msky130_fd_pr__nfet_01v8_lvt[id]"
      echo "branch m1_r $&@m.xdut.xcore.xtiar.xm1.msky130_fd_pr__nfet_01v8[id]"
      echo "branch biasdiode_p $&@m.xdut.xcore.xbias.xmbp.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch ibtia_sleep $&@m.xdut.xbias.xmp8.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch ps $&@m.xdut.xbias.xmp7.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch pb $&@m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch ld_srcdiode $&@m.xdut.xldet.xcompare.xsrcdiode.msky130_fd_pr__pfet_01v8[id]"
      echo "branch ld_src_o $&@m.xdut.xldet.xfollowo.xsrc.msky130_fd_pr__pfet_01v8[id]"
      echo "branch ld_flip_o $&@m.xdut.xldet.xcompare.xflipdiodeo.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch ld_flip_i $&@m.xdut.xldet.xcompare.xflipdiodei.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch ld_flipout_o $&@m.xdut.xldet.xcompare.xflipouto.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch ld_flipout_i $&@m.xdut.xldet.xcompare.xflipouti.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch por_q $&@m.xdut.xpor.xmq.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch por_gp $&@m.xdut.xpor.xgp.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch ocl_good $&@m.xdut.xocl.xgp.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch gm_pb $&@m.xdut.xla.xbias.xpb.msky130_fd_pr__pfet_01v8_lvt[id]"
      echo "branch gm_su $&@m.xdut.xla.xbias.xsu1.msky130_fd_pr__pfet_01v8[id]"
      echo "branch ob_drive $&@m.xdut.xobuf.xdrive_p.msky130_fd_pr__pfet_01v8[id]"
    end
    echo "$mode $light idd_ua=$&idd_ua in=$&in_v tapo=$&tapo_v drop_mv=$&drop_mv srco=$&srco_v srci=$&srci_v drno=$&drno_v drni=$&drni_v outs=$&outs_v ld=$&ld_v por=$&por_v"
  end
end
.endc
.end
