ZINDA input common-mode range testbench
.include cells/zinda.spice
.param vcm={vdd-0.3}

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* ready drives a gate whose drain current tells, after each AC run, that the run's own operating
* point was found with ready high.
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* FOLLOWER LOOP AT VCM
* The loop is broken between out and the feedback resistor by a voltage and a current injection,
* as in the open-loop bench, with the input common mode set by --at vcm=...
Vcm cm 0 {vcm}
Rs cm inp 1k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Vinject fb out dc 0 ac 0
Iinject 0 fb dc 0 ac 0
Rfb fb inn 1k

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vcm} v(inn)={vcm}
.options method=gear itl1=500 rshunt=1e15
.include ../benches/operating_point.inc
.control
let ready_v = v(ready)
let vcm_v = v(cm)
let iin_p_na = -1e9*i(vcm)
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "ready_v = $&ready_v"
echo "vcm_v = $&vcm_v"
echo "iin_p_na = $&iin_p_na"
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"

* VOLTAGE, THEN CURRENT INJECTION
* Each AC run repeats its own operating point, so a run whose point has ready low is made again
* with the settings of the operating-point loop in turn.
foreach injection vinject iinject
  alter $injection acmag=1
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
    ac dec 20 1e-4 1e9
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

* LOOP GAIN
let voltage_ratio = -{$run_vinject}.v(out)/{$run_vinject}.v(fb)
let returned = -{$run_iinject}.i(vinject)
let current_ratio = -returned/(1 + returned)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)

* FIGURES
let dc_gain_db = -1000
meas ac dc_gain_db find mag at=1e-3
if dc_gain_db > -1000
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "ERROR: DC loop gain not measured"
  quit 1
end
let ugbw_hz = -1
meas ac ugbw_hz when mag=0
let phase_first = 1000
meas ac phase_first find phase when mag=0
let phase_last = 1000
meas ac phase_last find phase when mag=0 cross=LAST
if ugbw_hz > 0 & phase_first < 1000 & phase_last < 1000
  let ugbw_mhz = ugbw_hz/1e6
  let pm_deg = 180 + min(phase_first, phase_last)
  echo "ugbw_mhz = $&ugbw_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "ERROR: no unity-gain crossing of the loop"
  quit 1
end
.endc
.end
