* por: the power-on reset's threshold, the supply ramped over 10 us with en tied to it
.include benches/fixture.spice

vsup vsupply 0 pwl(0 0 10u {vdd})
xrefs ibias idet vsupply rx_bench_refs_ramped
xbias ibias vsupply 0 0 ibtia ibop ibob ibld ibrep ibped vsupply 0 rx_bias
xpor ibias vsupply por_n vsupply 0 rx_por

.control
set num_threads=1
tran 5n 10u 0 5n
let half = v(vsupply) / 2
let margin = v(por_n) - half
meas tran t_rise when margin=0 rise=last
meas tran por_rise_v find v(vsupply) at=t_rise
echo "por_rise_v = $&por_rise_v"
.endc
.end
