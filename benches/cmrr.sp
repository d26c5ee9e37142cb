ZINDA common-mode rejection testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* ready drives a gate whose drain current tells that the AC run's own operating point was found
* with ready high.
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* FOLLOWER WITH A COMMON-MODE SIGNAL
* Vcm and Vcmfb carry one signal of the same magnitude and phase, into inp and in series with the
* feedback path to inn. The amplifier sees it as common mode, and its differential input is then
* -v(out) alone, so v(cm)/v(out) is the common-mode rejection within the follower's own loop.
Vcm cm 0 dc {vdd-0.3} ac 1
Rs cm inp 1k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Vcmfb fb out dc 0 ac 1
Rfb fb inn 1k

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear itl1=500 rshunt=1e15
.include operating_point.inc
.control
set wr_singlescale
set wr_vecnames
let ready_v = v(ready)
echo "ready_v = $&ready_v"
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"

* AC RUN WITH READY HIGH
* The AC run repeats its own operating point, which can miss as above, so it is made again with
* the same settings in turn until ready is high.
let attempt = 0
let found = 0
while attempt < 8 & found = 0
.include retry_settings.inc
  ac dec 20 1e-4 1e7
  let attempt = attempt + 1
  if @n.xready_load.nsg13_lv_nmos[ids] > 1e-6
    let found = 1
  end
end
if found = 0
  echo "ERROR: no AC operating point with ready high in 8 attempts"
  quit 1
end

let cmrr_db = db(v(cm)/v(out))
meas ac cmrr_dc_db find cmrr_db at=1e-3
meas ac cmrr_10khz_db find cmrr_db at=1e4
meas ac cmrr_100khz_db find cmrr_db at=1e5
wrdata cmrr.txt cmrr_db
.endc
.end
