ZINDA supply rejection against frequency testbench
.include cells/zinda.spice

* SUPPLY WITH TEST SIGNAL
Vsup sup 0 dc {vdd} ac 1
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* ready drives a gate whose drain current tells, after the AC run, that the run's own operating
* point was found with ready high.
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
.include ../benches/operating_point.inc
.control
set wr_singlescale
set wr_vecnames
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
let ready_v = v(ready)
echo "ready_v = $&ready_v"

* AC RUN
* The AC run repeats its own operating point, so a run whose point has ready low is made again
* with the settings of the operating-point loop in turn.
let attempt = 0
let found = 0
while attempt < 8 & found = 0
  if attempt = 1
    option pivtol=1e-15 pivrel=1e-5
  end
  if attempt = 3
    option pivtol=1e-13 pivrel=1e-3 gmin=1e-13
  end
  if attempt = 4
    option gmin=1e-12 reltol=1e-4
  end
  if attempt = 6
    option reltol=1e-3 abstol=1e-13
  end
  ac dec 20 1e-3 1e7
  let attempt = attempt + 1
  if @n.xready_load.nsg13_lv_nmos[ids] > 1e-6
    let found = 1
  end
end
if found = 0
  echo "ERROR: no AC operating point with ready high in 8 attempts"
  quit 1
end

* FIGURES
let psrr_db = db(v(sup)/v(out))
let psrr_phase = 180/pi*cph(v(sup)/v(out))
let psrr_dc_db = -1000
meas ac psrr_dc_db find psrr_db at=1e-3
let psrr_10hz_db = -1000
meas ac psrr_10hz_db find psrr_db at=10
let psrr_1khz_db = -1000
meas ac psrr_1khz_db find psrr_db at=1e3
let psrr_10khz_db = -1000
meas ac psrr_10khz_db find psrr_db at=1e4
let psrr_100khz_db = -1000
meas ac psrr_100khz_db find psrr_db at=1e5
let psrr_1mhz_db = -1000
meas ac psrr_1mhz_db find psrr_db at=1e6
if psrr_dc_db > -1000 & psrr_10hz_db > -1000 & psrr_1khz_db > -1000 & psrr_10khz_db > -1000 & psrr_100khz_db > -1000 & psrr_1mhz_db > -1000
  echo "psrr_dc_db = $&psrr_dc_db"
  echo "psrr_10hz_db = $&psrr_10hz_db"
  echo "psrr_1khz_db = $&psrr_1khz_db"
  echo "psrr_10khz_db = $&psrr_10khz_db"
  echo "psrr_100khz_db = $&psrr_100khz_db"
  echo "psrr_1mhz_db = $&psrr_1mhz_db"
else
  echo "ERROR: supply rejection not measured at every frequency"
  quit 1
end
wrdata psrr.txt psrr_db psrr_phase
.endc
.end
