ZINDA power-up testbench
.include cells/zinda.spice
.param tramp=100u
.csparam tstop={tramp+40u}
.csparam tend={tramp}

.include powerup_follower.inc
.include operating_point.inc
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
let op_out = v(out)
set op_out = $&op_out
let op_ref = @n.xdut.xbias.xmbp.nsg13_lv_pmos[ids]
set op_ref = $&op_ref
let iref_ua = 1e6*op_ref
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "iref_ua = $&iref_ua"
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
save out ready sup xdut.xin.g1 xdut.xin.g2 xdut.ibias @n.xdut.xbias.xmbp.nsg13_lv_pmos[ids]
tran 10n $&tstop
let vhalf = v(sup)[length(time)-1]/2
meas tran tready when v(ready)=$&vhalf rise=1
meas tran g1_ready find v(xdut.xin.g1) when v(ready)=$&vhalf rise=1
meas tran g2_ready find v(xdut.xin.g2) when v(ready)=$&vhalf rise=1
meas tran q_ready find v(xdut.ibias) when v(ready)=$&vhalf rise=1
let ready_after_ramp_us = 1e6*(tready-tend)
let dg1q_ready_mv = 1000*(g1_ready-q_ready)
let dg12_ready_mv = 1000*(g1_ready-g2_ready)
echo "ready_after_ramp_us = $&ready_after_ramp_us"
echo "dg1q_ready_mv = $&dg1q_ready_mv"
echo "dg12_ready_mv = $&dg12_ready_mv"
let iref = @n.xdut.xbias.xmbp.nsg13_lv_pmos[ids]
linearize out iref
let start = tend
let final_settle_us = $op_out
let final_ref_settle_us = $op_ref
wrdata powerup.txt v(out) iref
print start final_settle_us final_ref_settle_us > settle_ref.txt
.endc
.end
