ZINDA inverting testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Cready ready 0 10f

* GAIN -1 ABOUT VDD-0.3 V
Vcm cm 0 {vdd-0.3}
Rs cm inp 1k
Vin in 0 dc {vdd-0.3} sin({vdd-0.3} 0.2 100k)
Rin in inn 100k
Rf inn out 100k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear reltol=1e-4 itl1=500 rshunt=1e15
.include operating_point.inc
.control
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
save in out
tran 10n 80u
linearize in out
set wr_singlescale
set wr_vecnames
wrdata inverting.txt v(in) v(out)
.endc
.end
