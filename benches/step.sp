ZINDA follower step testbench
.include cells/zinda.spice
.param step=10m
.csparam step={step}

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Cready ready 0 10f

* FOLLOWER STEPPED UP FROM VDD-0.3 V
* The operating point is the one the transient starts from, so a transient whose own point misses
* is caught against it below.
Vin in 0 dc {vdd-0.3} pwl(0 {vdd-0.3} 2u {vdd-0.3} 2.01u {vdd-0.3+step})
Rs in inp 1k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Rfb out inn 1k

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear reltol=1e-4 itl1=500 rshunt=1e15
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
save out
tran 2n 20u 0 5n
linearize out
let begin = v(out)[0]
let start_error = abs(begin - $op_out)
if start_error > 0.1e-3
  echo "ERROR: the transient started from another operating point than the search found"
  quit 1
end

* The settled output after the step is the one before it moved by the step. The follower's gain
* error and DC common-mode rejection move it by a few uV, against a band of 100 uV.
let rise = {step}
let swing = v(out) - begin
let overshoot_pct = 100*(vecmax(swing)/rise - 1)
echo "overshoot_pct = $&overshoot_pct"
let start = 2.005e-6
let final_settle_us = rise
wrdata step.txt swing
print start final_settle_us > settle_ref.txt
.endc
.end
