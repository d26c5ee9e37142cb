ZINDA common-mode step testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Cready ready 0 10f

* FOLLOWER STEPPED ACROSS THE INPUT RANGE
* The transient starts settled at VDD-0.3 V, steps up 0.2 V at 5 us and back down at 65 us.
Vin in 0 dc {vdd-0.3} pwl(0 {vdd-0.3} 5u {vdd-0.3} 5.1u {vdd-0.1} 65u {vdd-0.1} 65.1u {vdd-0.3})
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
let ready_v = v(ready)
echo "ready_v = $&ready_v"
let bottom = v(out)
set bottom = $&bottom
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"

save out vdd inp inn ready xdut.vcmc xdut.ibias

* The transient finds its own operating point at VDD-0.3 V, which can miss like the search above
* and then starts from the state of its fallback, so the output before the step is checked against
* the point that the search found, and the transient is run again with the search's pivot and gmin
* settings in turn until it starts there. Each try first repeats the search's analysis, so the
* transient's own search begins from that point. Its time-step tolerances are not changed.
let attempt = 0
let found = 0
while attempt < 4 & found = 0
  if attempt = 1
    option pivtol=1e-15 pivrel=1e-5
  end
  if attempt = 2
    option pivtol=1e-13 pivrel=1e-3 gmin=1e-13
  end
  if attempt = 3
    option gmin=1e-12
  end
  op
  tran 10n 125u
  let attempt = attempt + 1
  let out_before = 0
  meas tran out_before find v(out) at=4.9u
  let start_error = abs(out_before - $bottom)
  if start_error < 1e-3
    let found = 1
  end
end
if found = 0
  echo "ERROR: the transient started from another operating point than the search found, in 4 attempts"
  quit 1
end

* VCMC SWING FROM REST
let vcmc_rest = 0
meas tran vcmc_rest find v(xdut.vcmc) at=4.9u
let ibias_rest = 0
meas tran ibias_rest find v(xdut.ibias) at=4.9u
let vcmc_low = 0
meas tran vcmc_low min v(xdut.vcmc) from=5u to=125u
let vcmc_high = 0
meas tran vcmc_high max v(xdut.vcmc) from=5u to=125u
let vcmc_rest_mv = 1000*(vcmc_rest - ibias_rest)
let vcmc_down_mv = 1000*(vcmc_rest - vcmc_low)
let vcmc_up_mv = 1000*(vcmc_high - vcmc_rest)
let vcmc_swing_mv = max(vcmc_down_mv, vcmc_up_mv)
echo "vcmc_rest_mv = $&vcmc_rest_mv"
echo "vcmc_down_mv = $&vcmc_down_mv"
echo "vcmc_up_mv = $&vcmc_up_mv"
echo "vcmc_swing_mv = $&vcmc_swing_mv"

* INPUT WELLS
let well_inp = v(vdd) - v(inp)
let well_inn = v(vdd) - v(inn)
let well_p = 0
let well_n = 0
meas tran well_p max well_inp from=5u to=125u
meas tran well_n max well_inn from=5u to=125u
let well_forward_mv = 1000*max(well_p, well_n)
echo "well_forward_mv = $&well_forward_mv"

* SETTLING REFERENCES
* The up step is judged until the down step against the operating point at the bottom moved by the
* step, since the follower's DC error changes between the two levels only by its DC common-mode
* rejection, under 0.1 mV against a band of at least 6.5 mV. The down step is judged to the end
* against the operating point at the bottom. Each step has a file of its own, because the two
* benches on this deck judge one step each.
linearize out
let start = 5e-6
let final_settle_us = $bottom + 0.2
let end_settle_us = 65e-6
let start_settle_down_us = 65e-6
let final_settle_down_us = $bottom
wrdata cmstep.txt v(out)
print start final_settle_us end_settle_us > settle_up.txt
print start_settle_down_us final_settle_down_us > settle_down.txt
.endc
.end
