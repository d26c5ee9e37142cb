ZINDA follower slew and settling testbench
.include cells/zinda.spice
.param step=200m
.csparam step={step}

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Cready ready 0 10f

* FOLLOWER STEPPED FROM VDD-0.3 V
* The DC value gives the settled follower after the step for the operating point. A negative
* step (--at step=-200m) steps down.
Vin in 0 dc {vdd-0.3+step} pwl(0 {vdd-0.3} 2u {vdd-0.3} 2.01u {vdd-0.3+step})
Rs in inp 1k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Rfb out inn 1k

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear reltol=1e-4 itl1=500 rshunt=1e15
.include ../benches/operating_point.inc
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
let op_out = v(out)
set op_out = $&op_out
let ready_floor = 0.9*v(vdd)
set ready_floor = $&ready_floor
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
save out ready
tran 2n 20u 0 5n

* The transient finds its own operating point, which can miss the powered-up state.
let ready_low = vecmin(v(ready))
if ready_low < $ready_floor
  echo "ERROR: ready was low during the step"
  quit 1
end
linearize out
let final = $op_out
let begin = v(out)[0]
let rise = final - begin
let swing = v(out) - begin
let overshoot_pct = 100*(vecmax(swing/rise) - 1)
echo "overshoot_pct = $&overshoot_pct"

* SLEW, 20% TO 80% OF THE LARGE STEPS
if abs(rise) > 0.1
  let level_low = begin + 0.2*rise
  let level_high = begin + 0.8*rise
  let t_low = -1
  meas tran t_low when v(out)=$&level_low cross=1 td=2u
  let t_high = -1
  meas tran t_high when v(out)=$&level_high cross=1 td=2u
  if t_low < 2u | t_high < t_low
    echo "ERROR: the output did not cross 20% and 80% of the step"
    quit 1
  end
  let slew = 0.6*abs(rise)/(t_high - t_low)/1e6
  if rise > 0
    echo "slew_up_v_per_us = $&slew"
  else
    echo "slew_down_v_per_us = $&slew"
  end
end
let start = 2.005e-6
let final_settle_us = rise
wrdata slew.txt swing
print start final_settle_us > settle_ref.txt
.endc
.end
