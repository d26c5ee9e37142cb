ZINDA open-loop testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* ready drives a gate whose drain current tells, after each AC run, that the run's own operating
* point was found with ready high.
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* FOLLOWER LOOP
* The loop of the follower is broken between out and its feedback resistor by a voltage and a
* current injection (Middlebrook's double injection), so the loop gain carries the loading of
* the feedback path and the inn node, the path through o2 and ncm, and an operating point that
* needs no DC loop element. The phase margin is the worse of the first and the last unity-gain
* crossing, so a resonance that rises back above 0 dB is seen.
Vcm cm 0 {vdd-0.3}
Rs cm inp 1k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Vinject fb out dc 0 ac 0
Iinject 0 fb dc 0 ac 0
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
let ready_pct = 100*v(ready)/v(vdd)
echo "ready_v = $&ready_v"
echo "ready_pct = $&ready_pct"
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"

* VOLTAGE, THEN CURRENT INJECTION
* Each run repeats its own operating point, which can miss as above, so a run is made again, with
* the same settings in turn, until its operating point has ready high.
foreach injection vinject iinject
  alter $injection acmag=1
  let attempt = 0
  let found = 0
  while attempt < 8 & found = 0
.include retry_settings.inc
    ac dec 40 1e-4 1e9
    let attempt = attempt + 1
    if @n.xready_load.nsg13_lv_nmos[ids] > 1e-6
      let found = 1
    end
  end
  if found = 0
    echo "ERROR: no AC operating point with ready high in 8 attempts"
    quit 1
  end
  set run_$injection = $curplot
  alter $injection acmag=0
end
let voltage_ratio = -{$run_vinject}.v(out)/{$run_vinject}.v(fb)
let returned = -{$run_iinject}.i(vinject)
let current_ratio = -returned/(1 + returned)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac dc_gain_db find mag at=1e-3
meas ac ugbw_hz when mag=0
meas ac phase_first find phase when mag=0
meas ac phase_last find phase when mag=0 cross=LAST
meas ac f180_hz when phase=-180
meas ac mag_180 find mag at=f180_hz
let ugbw_mhz = ugbw_hz/1e6
let pm_deg = 180 + min(phase_first, phase_last)
let gm_db = -mag_180
echo "dc_gain_db = $&dc_gain_db"
echo "ugbw_mhz = $&ugbw_mhz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
wrdata openloop.txt mag phase
.endc
.end
