ZINDA wake-up testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
* pd is low for the operating point, which gives the settled follower's final value, and starts
* high in the transient, so the run begins from the follower's own power-down state.
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Rpd pdsrc pd 1k
Cready ready 0 10f

* FOLLOWER AT VDD-0.3 V
Vcm cm 0 {vdd-0.3}
Rs cm inp 1k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Rfb out inn 1k

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
* In power-down the output floats on junction and channel leakages, and at slow_cold its DC level
* is 0.661 V. With abstol at 1 fA and gmin at 1 fS Newton does not find that state at slow_cold,
* the transient starts from ngspice's fallback with out near 0 V, and out sits at 0.335 V when pd
* falls 2 us after power-up, as the leakages charge the load only slowly. The wake-up is judged
* from there.
.options method=gear reltol=1e-4 itl1=500 rshunt=1e15 abstol=1e-15 gmin=1e-15
.include operating_point.inc
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
let op_out = v(out)
set op_out = $&op_out
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
save out inn vdd ready sup xdut.xin.g1 xdut.xin.g2 xdut.ibias
tran 10n 60u
let vhalf = v(sup)[0]/2
meas tran tready when v(ready)=$&vhalf rise=1
meas tran g1_ready find v(xdut.xin.g1) when v(ready)=$&vhalf rise=1
meas tran g2_ready find v(xdut.xin.g2) when v(ready)=$&vhalf rise=1
meas tran q_ready find v(xdut.ibias) when v(ready)=$&vhalf rise=1
let ready_us = 1e6*(tready-2.005e-6)
let dg1q_ready_mv = 1000*(g1_ready-q_ready)
let dg12_ready_mv = 1000*(g1_ready-g2_ready)
echo "ready_us = $&ready_us"
echo "dg1q_ready_mv = $&dg1q_ready_mv"
echo "dg12_ready_mv = $&dg12_ready_mv"

* INN WELL FORWARD BIAS
let well_inn = v(vdd) - v(inn)
let well_forward = -1
meas tran well_forward max well_inn from=2u to=60u
if well_forward < 0
  echo "ERROR: no forward bias of the inn well measured"
  quit 1
end
let well_forward_mv = 1000*well_forward
echo "well_forward_mv = $&well_forward_mv"

linearize out
let start = 2.005e-6

* DIP BELOW THE POWER-DOWN LEVEL
* Some mismatch draws float out above its final value in power-down, and out must then fall. The
* dip is taken below the lower of the two levels, so a monotonic fall counts nothing.
let at_release = -1
meas tran at_release find v(out) at=2.005u
let lowest = 10
meas tran lowest min v(out) from=2.005u to=20u
if at_release < 0 | lowest > 1
  echo "ERROR: no output level measured after the release"
  quit 1
end
let final_level = $op_out
let dip_mv = 1000*(min(at_release, final_level) - lowest)
echo "dip_mv = $&dip_mv"
let final_settle_us = $op_out
wrdata wake.txt v(out)
print start final_settle_us > settle_ref.txt
.endc
.end
