ZINDA supply rejection testbench
.include cells/zinda.spice

* SUPPLY WITH TEST SIGNAL
Vsup sup 0 dc {vdd} ac 1
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* ready drives a gate whose drain current tells, after the AC run, that its own operating point
* was found with ready high.
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* FOLLOWER
* The input is held at a fixed level, not at VDD-0.3 V, so that it does not carry the supply signal.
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
set wr_singlescale
set wr_vecnames
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
let ready_v = v(ready)
echo "ready_v = $&ready_v"

* REJECTION
* The AC analysis repeats its own operating point, which can miss as in the search (at slow_cold it
* fell back to a transient state with the output 0.55 V below the supply), so it is run again, with
* the search's settings in turn, until its point has ready high.
let attempt = 0
let found = 0
while attempt < 8 & found = 0
.include retry_settings.inc
  op
  ac dec 10 1e-4 1e6
  let attempt = attempt + 1
  if @n.xready_load.nsg13_lv_nmos[ids] > 1e-6
    let found = 1
  end
end
if found = 0
  echo "ERROR: no AC operating point with ready high in 8 attempts"
  quit 1
end
let rejection = db(v(sup)/v(out))
meas ac psrr_dc_db find rejection at=1e-3
meas ac psrr_10khz_db find rejection at=1e4
meas ac psrr_100khz_db find rejection at=1e5
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_10khz_db = $&psrr_10khz_db"
echo "psrr_100khz_db = $&psrr_100khz_db"
wrdata psrr.txt rejection
.endc
.end
