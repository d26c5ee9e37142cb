ZINDA operating point testbench
* Device probes need `signoff sim signoff/zinda.toml oppoint --schematic`, because the extraction
* renumbers the devices of the drawn cells.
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
.options method=gear itl1=500 rshunt=1e15
.include operating_point.inc
.control
let ready_v = v(ready)
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
let id1_ua = 1e6*@n.xdut.xin.xm1.nsg13_lv_pmos[ids]
let gm1_us = 1e6*@n.xdut.xin.xm1.nsg13_lv_pmos[gm]
let gmb1_us = 1e6*@n.xdut.xin.xm1.nsg13_lv_pmos[gmb]
let gm_gmb1 = gm1_us/gmb1_us
let gm3_us = 1e6*@n.xdut.xin.xm3.nsg13_lv_nmos[gm]
let id5_ua = 1e6*@n.xdut.xs2.xm5a.nsg13_lv_nmos[ids]
let idno_ua = 1e6*@n.xdut.xout.xmno.nsg13_lv_nmos[ids]
let gmpo_us = 1e6*@n.xdut.xout.xmpo.nsg13_lv_pmos[gm]
let gmno_us = 1e6*@n.xdut.xout.xmno.nsg13_lv_nmos[gm]
let dgn_mv = 1000*(v(xdut.xout.gn)-v(xdut.vrn))
let idvn_ua = 1e6*@n.xdut.xbias.xmvn.nsg13_lv_nmos[ids]
let iref_ua = 1e6*@n.xdut.xbias.xmbp.nsg13_lv_pmos[ids]
let ibias_ua = 1e6*@n.xdut.xin.xmr.nsg13_lv_pmos[ids]
let ins1_pa = 1e12*@n.xdut.xout.xmns1.nsg13_lv_nmos[ids]
let insr_na = 1e9*@n.xdut.xout.xmnsr.nsg13_lv_nmos[ids]
let co1_pf = 1e12*(@n.xdut.xs2.xm5a.nsg13_lv_nmos[cgg] + @n.xdut.xin.xm1.nsg13_lv_pmos[cdd] + @n.xdut.xin.xm3.nsg13_lv_nmos[cdd])
let cc1_pf = 1e12*@c.xdut.xout.xcc1.c1[capacitance]
let cdb3_ff = 1e15*@n.xdut.xin.xm3.nsg13_lv_nmos[cjd]
echo "ready_v = $&ready_v"
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
echo "id1_ua = $&id1_ua"
echo "gm1_us = $&gm1_us"
echo "gmb1_us = $&gmb1_us"
echo "gm_gmb1 = $&gm_gmb1"
echo "gm3_us = $&gm3_us"
echo "id5_ua = $&id5_ua"
echo "idno_ua = $&idno_ua"
echo "gmpo_us = $&gmpo_us"
echo "gmno_us = $&gmno_us"
echo "dgn_mv = $&dgn_mv"
echo "idvn_ua = $&idvn_ua"
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
echo "ins1_pa = $&ins1_pa"
echo "insr_na = $&insr_na"
echo "co1_pf = $&co1_pf"
echo "cc1_pf = $&cc1_pf"
echo "cdb3_ff = $&cdb3_ff"
.endc
.end
