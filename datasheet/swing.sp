ZINDA output swing testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Rsup_10k sup vdd_10k 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Rpd_10k pdsrc pd_10k 1k
Cready ready 0 10f
Cready_10k ready_10k 0 10f

* GAIN -1 ABOUT VDD-0.3 V, SWEPT RAIL TO RAIL
* The buffer runs inverting so that the input common mode stays at VDD-0.3 V while the output
* crosses both rails. A follower would take its input out of the common-mode range first.
Vcm cm 0 {vdd-0.3}
Vin in 0 dc {vdd-0.3}
Vhalf half 0 {vdd/2}

* 33 pF alone
Rs cm inp 1k
Rin in inn 100k
Rf inn out 100k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p

* 33 pF and 10 kOhm to VDD/2
Rs_10k cm inp_10k 1k
Rin_10k in inn_10k 100k
Rf_10k inn_10k out_10k 100k
xdut_10k vdd_10k 0 inp_10k inn_10k out_10k pd_10k ready_10k zinda
CL_10k out_10k 0 33p
RL_10k out_10k half 10k

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.nodeset v(ready_10k)={vdd} v(xdut_10k.xbias.charge)={vdd} v(out_10k)={vdd-0.3} v(inn_10k)={vdd-0.3}
.options method=gear reltol=1e-4 itl1=500 rshunt=1e15
.include ../benches/operating_point.inc
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
let supply = v(sup)
let reference = v(cm)
print reference > swing_ref.txt

* SWEEP
* The input runs from 0.1 V beyond the output's top rail to 0.1 V beyond its bottom rail, in 1 mV
* steps, each point started from the last.
let vin_low = 2*reference - supply - 0.1
let vin_high = 2*reference + 0.1
let ready_floor = 0.9*supply
set ready_floor = $&ready_floor
* At slow_cold the default 50 iterations per point fail near the top rail, and each failed point
* falls back to the 2 ps transient of the operating-point loop, so the limit is raised.
option itl2=500
dc vin $&vin_low $&vin_high 1m
let ready_low = vecmin(v(ready))
let ready_10k_low = vecmin(v(ready_10k))
echo "ready_low_v = $&ready_low"
echo "ready_10k_low_v = $&ready_10k_low"
if ready_low < $ready_floor | ready_10k_low < $ready_floor
  echo "ERROR: ready fell during the sweep"
  quit 1
end
wrdata swing.txt v(out) v(out_10k)
.endc
.end
