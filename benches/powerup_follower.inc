* SUPPLY RAMP WITH PD LOW
* The DC value gives the settled follower at full supply for the operating point.
Vsup sup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Cready ready 0 10f

* FOLLOWER AT VDD(t)-0.3 V
Bcm cm 0 v = max(v(sup)-0.3, 0)
Rs cm inp 1k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Rfb out inn 1k

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear reltol=1e-4 itl1=500 rshunt=1e15
