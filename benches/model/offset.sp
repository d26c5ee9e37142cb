ZINDA model: follower offset of one mismatch sample
.include @HEADER@
.include @NETLIST@
.include @TOP@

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

.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear itl1=500 rshunt=1e15
.include @OPERATING_POINT@
.control
let vos_mv = 1000*(v(out)-v(inp))
echo "vos_mv = $&vos_mv"
.endc
.end
