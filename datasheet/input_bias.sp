ZINDA input bias current testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Rsup_1k sup vdd_1k 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Rpd_1k pdsrc pd_1k 1k
Cready ready 0 10f
Cready_1k ready_1k 0 10f
Vcm cm 0 {vdd-0.3}

* FOLLOWER WITH 100 KOHM SOURCE AND FEEDBACK
* Zero-volt sources read the current into each input, positive into the pin.
Rs cm source_p 100k
Vsense_p source_p inp 0
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Rfb out source_n 100k
Vsense_n source_n inn 0

* FOLLOWER WITH 1 KOHM SOURCE AND FEEDBACK
Rs_1k cm inp_1k 1k
xdut_1k vdd_1k 0 inp_1k inn_1k out_1k pd_1k ready_1k zinda
CL_1k out_1k 0 33p
Rfb_1k out_1k inn_1k 1k

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.nodeset v(ready_1k)={vdd} v(xdut_1k.xbias.charge)={vdd} v(out_1k)={vdd-0.3} v(inn_1k)={vdd-0.3}
.options method=gear itl1=500 rshunt=1e15
.include ../benches/operating_point.inc
.control
let ready_v = v(ready)
let ready_1k_v = v(ready_1k)
echo "ready_v = $&ready_v"
echo "ready_1k_v = $&ready_1k_v"
if ready_1k_v < 0.9*v(vdd_1k)
  echo "ERROR: the 1 kOhm follower has ready low at its operating point"
  quit 1
end
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"

* FIGURES
let ibias_p_na = 1e9*i(vsense_p)
let ibias_n_na = 1e9*i(vsense_n)
let vos_100k_mv = 1000*(v(out)-v(cm))
let vos_1k_mv = 1000*(v(out_1k)-v(cm))
let vos_source_mv = vos_100k_mv - vos_1k_mv
* The difference of two offsets is resolved to about 1 uV (vntol), so the drop of both bias
* currents across 100 kOhm is printed as well.
let vos_drop_mv = 1e5*(ibias_n_na - ibias_p_na)*1e-6
echo "ibias_p_na = $&ibias_p_na"
echo "ibias_n_na = $&ibias_n_na"
echo "vos_100k_mv = $&vos_100k_mv"
echo "vos_1k_mv = $&vos_1k_mv"
echo "vos_source_mv = $&vos_source_mv"
echo "vos_drop_mv = $&vos_drop_mv"
.endc
.end
