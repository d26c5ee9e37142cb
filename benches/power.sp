ZINDA quiescent power testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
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
.options method=gear reltol=1e-4 itl1=500 rshunt=1e15
.include operating_point.inc
.control
save sup out i(Vsup) xdut.xin.g1 xdut.xin.g2 xdut.ibias
tran 20n 40u
let psup = -v(sup)*i(Vsup)
meas tran pavg avg psup from=20u to=40u
meas tran vout avg v(out) from=20u to=40u
let pq_uw = 1e6*pavg
let dg1 = 1000*(v(xdut.xin.g1)[length(time)-1]-v(xdut.ibias)[length(time)-1])
let dg2 = 1000*(v(xdut.xin.g2)[length(time)-1]-v(xdut.ibias)[length(time)-1])
echo "pq_uw = $&pq_uw"
echo "vout_v = $&vout"
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
.endc
.end
