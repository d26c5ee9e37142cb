ZINDA pair-current loop testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* ready drives a gate whose drain current tells, after each AC run, that the run's own operating
* point was found with ready high.
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* BUFFER WITH THE PAIR-CURRENT LOOP OPEN
* The blocks are wired as in the top cell zinda, except that vcmc is split into the driver's side
* (vcmc_drive, from zinda_cmloop) and the coupling side (vcmc_couple, into zinda_input). The top cell
* cannot be broken, so this wiring must follow cells/zinda.spice.
xref vdd 0 pd pd_b vbn vbp zinda_ref
xbias vdd 0 pd vbn vbp pd_b tie tie_b ready ibias vrn zinda_bias
xin vdd 0 inp inn o1 ncm ibias pd pd_b tie tie_b isns vcmc_couple zinda_input
xcm vdd 0 isns vcmc_drive ibias vbp pd pd_b tie tie_b zinda_cmloop
xs2 vdd 0 o1 ncm x2 pd pd_b zinda_stage2
xout vdd 0 o1 x2 out vrn pd pd_b tie tie_b vbp zinda_output

* LOOP BREAK
* Voltage and current injection at vcmc (Middlebrook's double injection), so the loop gain carries
* the loading of the coupling capacitors and the ties on the driver, and the operating point is the
* closed loop's.
Vinject vcmc_couple vcmc_drive dc 0 ac 0
Iinject 0 vcmc_couple dc 0 ac 0

* FOLLOWER AT VDD-0.3 V
Vcm cm 0 {vdd-0.3}
Rs cm inp 1k
CL out 0 33p
Rfb out inn 1k

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xbias.charge)={vdd} v(xbias.lvl)={vdd} v(xbias.lvl_b)=0 v(xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear itl1=500 rshunt=1e15
.include operating_point.inc
.control
set wr_singlescale
set wr_vecnames
let ready_v = v(ready)
echo "ready_v = $&ready_v"
let vcmc_mv = 1000*(v(vcmc_drive)-v(ibias))
echo "vcmc_mv = $&vcmc_mv"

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
let voltage_ratio = -{$run_vinject}.v(vcmc_drive)/{$run_vinject}.v(vcmc_couple)
let returned = -{$run_iinject}.i(vinject)
let current_ratio = -returned/(1 + returned)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
let hz = real(frequency)
let count = length(mag)
wrdata cmloop.txt mag phase

* UNITY-GAIN CROSSINGS
* The gates' DC path makes the loop a band-pass, so its gain crosses 0 dB on the way up and on the
* way down. Every crossing counts for the phase margin, taken from the nearest odd multiple of
* 180 deg, and the last falling one gives the unity-gain frequency.
let pm_deg = 360
let ugf_hz = 0
let index = 1
while index < count
  let before = mag[index-1]
  let after = mag[index]
  if (before < 0) <> (after < 0)
    let share = before/(before - after)
    let crossing = phase[index-1] + share*(phase[index] - phase[index-1])
    let wrapped = crossing - 360*floor((crossing + 180)/360)
    if 180 - abs(wrapped) < pm_deg
      let pm_deg = 180 - abs(wrapped)
    end
    if after < 0
      let ugf_hz = exp(ln(hz[index-1]) + share*ln(hz[index]/hz[index-1]))
    end
  end
  let index = index + 1
end
if ugf_hz = 0
  echo "ERROR: the loop gain never falls through 0 dB"
  quit 1
end

* PHASE CROSSINGS
* The gain margin is the least one over every crossing of an odd multiple of 180 deg.
let turn = floor((phase + 180)/360)
let gm_db = 1000
let index = 1
while index < count
  if turn[index] <> turn[index-1]
    let level = 360*max(turn[index], turn[index-1]) - 180
    let share = (level - phase[index-1])/(phase[index] - phase[index-1])
    let crossing = mag[index-1] + share*(mag[index] - mag[index-1])
    if -crossing < gm_db
      let gm_db = -crossing
    end
  end
  let index = index + 1
end

* Without a phase crossing in the sweep, the gain at its top is a bound of the margin only while
* the gain still falls there, so that is required over the last decade.
if gm_db = 1000
  let rises = 0
  let index = count - 40
  while index < count
    if mag[index] >= mag[index-1]
      let rises = rises + 1
    end
    let index = index + 1
  end
  if rises > 0
    echo "ERROR: no phase crossing below 1 GHz, and the loop gain does not fall over the last decade"
    quit 1
  end
  let gm_db = -mag[count-1]
  echo "gm_db is a bound at 1 GHz: the phase does not reach -180 deg in the sweep"
end

let ugf_khz = ugf_hz/1e3
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "ugf_khz = $&ugf_khz"
.endc
.end
