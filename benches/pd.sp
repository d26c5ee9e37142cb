ZINDA power-down current testbench
.include cells/zinda.spice

* POWER-DOWN ASSERTED
Vpd pdsrc 0 {vdd}
Rpd1 pdsrc pd1 1k
Rpd2 pdsrc pd2 1k
Cready1 ready1 0 10f
Cready2 ready2 0 10f
Vcm cm 0 {vdd-0.3}

* FOLLOWER
* out floats in power-down, so inn and the well of M2 follow it.
Vsup1 sup1 0 {vdd}
Rsup1 sup1 vdd1 0.5
Rs1 cm inp1 1k
xfollow vdd1 0 inp1 inn1 out1 pd1 ready1 zinda
CL1 out1 0 33p
Rfb1 out1 inn1 1k

* INVERTING AT GAIN -1
* The resistors hold out near VDD-0.3 V, so MPO leaks with a drain-source voltage across it.
Vsup2 sup2 0 {vdd}
Rsup2 sup2 vdd2 0.5
Rs2 cm inp2 1k
Rin cm inn2 100k
Rf inn2 out2 100k
xinvert vdd2 0 inp2 inn2 out2 pd2 ready2 zinda
CL2 out2 0 33p

.options method=gear reltol=1e-4 itl1=500
.control
op
let dg1 = 1000*(v(xfollow.xin.g1)-v(xfollow.ibias))
let dg2 = 1000*(v(xfollow.xin.g2)-v(xfollow.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
save i(Vsup1) i(Vsup2) vdd1 out1 inn1 inp1 out2
tran 50n 60u
meas tran ifollow avg i(Vsup1) from=40u to=60u
meas tran iinvert avg i(Vsup2) from=40u to=60u
meas tran vout1 avg v(out1) from=40u to=60u
meas tran vout2 avg v(out2) from=40u to=60u
meas tran vinn1 avg v(inn1) from=40u to=60u
let ipd_follower_ua = -1e6*ifollow
let ipd_inverting_ua = -1e6*iinvert
let ipd_ua = max(ipd_follower_ua, ipd_inverting_ua)
let vsw_m2_mv = 1000*(v(vdd1)[length(time)-1] - vinn1)
echo "ipd_follower_ua = $&ipd_follower_ua"
echo "ipd_inverting_ua = $&ipd_inverting_ua"
echo "ipd_ua = $&ipd_ua"
echo "vout_follower_v = $&vout1"
echo "vout_inverting_v = $&vout2"
echo "vsw_m2_mv = $&vsw_m2_mv"
.endc
.end
