ZINDA input noise testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* ready drives a gate whose drain current tells, after the noise run, that its own operating point
* was found with ready high.
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* FOLLOWER AT VDD-0.3 V
* The source resistance is made noiseless so the figure is the amplifier's own.
Vcm cm 0 dc {vdd-0.3} ac 1
Rs cm inp 1k noisy=0
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Rfb out inn 1k noisy=0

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

* NOISE
* The analysis repeats its own operating point, which can miss as in the search, so it is run
* again, with the search's settings in turn, until its point has ready high and the follower's gain
* from the source to the output is within 10% of one at 10 kHz (a missed point was seen with 0.17).
let attempt = 0
let found = 0
while attempt < 8 & found = 0
.include retry_settings.inc
  noise v(out) Vcm dec 10 1e3 1e7
  let attempt = attempt + 1
  * Each run makes a spectrum plot and then a summary plot; the spectrum is the one before.
  setplot previous
  let gain_10khz = onoise_spectrum[10]/inoise_spectrum[10]
  if @n.xready_load.nsg13_lv_nmos[ids] > 1e-6
    if abs(gain_10khz - 1) < 0.1
      let found = 1
    end
  end
end
if found = 0
  echo "ERROR: no noise operating point with ready high and the follower's gain in 8 attempts"
  quit 1
end

* The spectrum plot of the run that passed is the current one. Ten points a decade from 1 kHz put
* 10 kHz, 100 kHz and 1 MHz at indices 10, 20 and 30.
let vn = 1e9*inoise_spectrum
let hz = real(frequency)
if abs(hz[30]/1e6 - 1) > 1e-6
  echo "ERROR: the noise sweep does not hold 1 MHz at index 30"
  quit 1
end
let vn_10khz_nv = vn[10]
let vn_100khz_nv = vn[20]
let vn_1mhz_nv = vn[30]
echo "vn_10khz_nv = $&vn_10khz_nv"
echo "vn_100khz_nv = $&vn_100khz_nv"
echo "vn_1mhz_nv = $&vn_1mhz_nv"
wrdata noise.txt vn
.endc
.end
