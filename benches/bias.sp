ZINDA reference and bias block testbench
.include cells/zinda_ref.spice
.include cells/zinda_bias.spice

* STEADY SUPPLY, POWER-DOWN CYCLES
* pd falls at 20 us, rises at 60 us and falls again at 80 us.
vdd vdd 0 {vdd}
vpd pd_drive 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 60u 0 60.01u {vdd} 80u {vdd} 80.01u 0)
rpd pd_drive pd 1k
xref vdd 0 pd pd_b vbn vbp zinda_ref
xbias vdd 0 pd vbn vbp pd_b tie tie_b ready ibias vrn zinda_bias

* pair replica load, well 0.3 V below its source
vload vdd load_source 0
vload_well load_source load_well 0.3
xload ibias ibias load_source load_well sg13_lv_pmos w=12u l=2u
ctie tie 0 50f
ctie_b tie_b 0 50f

* Iref is read from a copy of the reference mirror with its drain held at vbn.
eref ref_force 0 vbn 0 1
vref ref_drain ref_force 0
xref_copy ref_drain vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=8

* SUPPLY RAMP OF 100 US, PD LOW
vdd_slow vdd_slow 0 pwl(0 0 100u {vdd})
vpd_slow pd_slow_drive 0 0
rpd_slow pd_slow_drive pd_slow 1k
xref_slow vdd_slow 0 pd_slow pd_b_slow vbn_slow vbp_slow zinda_ref
xbias_slow vdd_slow 0 pd_slow vbn_slow vbp_slow pd_b_slow tie_slow tie_b_slow ready_slow ibias_slow vrn_slow zinda_bias
vload_slow vdd_slow load_source_slow 0
vload_well_slow load_source_slow load_well_slow 0.3
xload_slow ibias_slow ibias_slow load_source_slow load_well_slow sg13_lv_pmos w=12u l=2u
ctie_slow tie_slow 0 50f
ctie_b_slow tie_b_slow 0 50f
eref_slow ref_force_slow 0 vbn_slow 0 1
vref_slow ref_drain_slow ref_force_slow 0
xref_copy_slow ref_drain_slow vbp_slow vdd_slow vdd_slow sg13_lv_pmos w=16u l=2u ng=8

* SUPPLY RAMP OF 1 US, PD LOW
vdd_fast vdd_fast 0 pwl(0 0 1u {vdd})
vpd_fast pd_fast_drive 0 0
rpd_fast pd_fast_drive pd_fast 1k
xref_fast vdd_fast 0 pd_fast pd_b_fast vbn_fast vbp_fast zinda_ref
xbias_fast vdd_fast 0 pd_fast vbn_fast vbp_fast pd_b_fast tie_fast tie_b_fast ready_fast ibias_fast vrn_fast zinda_bias
vload_fast vdd_fast load_source_fast 0
vload_well_fast load_source_fast load_well_fast 0.3
xload_fast ibias_fast ibias_fast load_source_fast load_well_fast sg13_lv_pmos w=12u l=2u
ctie_fast tie_fast 0 50f
ctie_b_fast tie_b_fast 0 50f
eref_fast ref_force_fast 0 vbn_fast 0 1
vref_fast ref_drain_fast ref_force_fast 0
xref_copy_fast ref_drain_fast vbp_fast vdd_fast vdd_fast sg13_lv_pmos w=16u l=2u ng=8

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(ready) i(vdd) i(vload) i(vref) v(vrn)
save v(ready_slow) i(vref_slow) v(ready_fast) i(vref_fast)
tran 10n 160u 0 50n

* Each measure starts from a flag value, so a failed one is caught.
let at_vdd = -1
meas tran at_vdd find v(vdd) at=50u
let half = at_vdd/2

let at_iref = -1
meas tran at_iref find i(vref) at=55u
let at_ibias = -1
meas tran at_ibias find i(vload) at=55u
let at_vrn = -1
meas tran at_vrn find v(vrn) at=55u
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1 td=20u
let t_ready_restart = -1
meas tran t_ready_restart when v(ready)=$&half rise=1 td=80u
let t_ready_slow = -1
meas tran t_ready_slow when v(ready_slow)=$&half rise=1
let t_ready_fast = -1
meas tran t_ready_fast when v(ready_fast)=$&half rise=1

* power-down current of both blocks, less the current copy
let avg_pd_first = 1
meas tran avg_pd_first avg i(vdd) from=12u to=20u
let avg_pd_second = 1
meas tran avg_pd_second avg i(vdd) from=72u to=80u
let avg_copy_first = -1
meas tran avg_copy_first avg i(vref) from=12u to=20u
let avg_copy_second = -1
meas tran avg_copy_second avg i(vref) from=72u to=80u

* reference settling after each ramp
let at_ref_slow = -1
meas tran at_ref_slow find i(vref_slow) at=160u
let at_ref_fast = -1
meas tran at_ref_fast find i(vref_fast) at=160u
let error_slow = abs(i(vref_slow)/at_ref_slow - 1)
let error_fast = abs(i(vref_fast)/at_ref_fast - 1)
let t_settle_slow = -1
meas tran t_settle_slow when error_slow=0.01 fall=last
let t_settle_fast = -1
meas tran t_settle_fast when error_fast=0.01 fall=last

* rising edges of ready beyond the two pd falls and the two ramps
let high = v(ready) gt half
let count = length(high)
let rises_steady = mean((high[1,count-1] - high[0,count-2]) gt 0)*(count-1)
let high = v(ready_slow) gt half
let rises_slow = mean((high[1,count-1] - high[0,count-2]) gt 0)*(count-1)
let high = v(ready_fast) gt half
let rises_fast = mean((high[1,count-1] - high[0,count-2]) gt 0)*(count-1)
let glitches = floor(rises_steady + rises_slow + rises_fast - 4 + 0.5)

* FIGURES
if at_iref > 0
  let iref_ua = at_iref*1e6
  echo "iref_ua = $&iref_ua"
else
  echo "ERROR: reference current not measured"
end
if at_ibias > 0
  let ibias_ua = at_ibias*1e6
  echo "ibias_ua = $&ibias_ua"
else
  echo "ERROR: ibias current not measured"
end
if at_vrn > 0
  echo "vrn_v = $&at_vrn"
else
  echo "ERROR: vrn not measured"
end
if t_ready > 20u
  let ready_us = (t_ready - 20.005u)*1e6
  echo "ready_us = $&ready_us"
else
  echo "ERROR: ready did not rise after pd fell"
end
if t_ready_restart > 80u
  let ready_restart_us = (t_ready_restart - 80.005u)*1e6
  echo "ready_restart_us = $&ready_restart_us"
else
  echo "ERROR: ready did not rise after the second pd fall"
end
if avg_pd_first < 0 & avg_pd_second < 0 & avg_copy_first > -1 & avg_copy_second > -1
  let ipd_ua = max(-avg_pd_first - avg_copy_first, -avg_pd_second - avg_copy_second)*1e6
  echo "ipd_ua = $&ipd_ua"
else
  echo "ERROR: power-down current not measured"
end
if t_ready_slow > 0
  let ready_ramp_us = (t_ready_slow - 100u)*1e6
  echo "ready_ramp_us = $&ready_ramp_us"
else
  echo "ERROR: ready did not rise after the 100 us ramp"
end
if t_ready_fast > 0
  let ready_ramp1_us = (t_ready_fast - 1u)*1e6
  echo "ready_ramp1_us = $&ready_ramp1_us"
else
  echo "ERROR: ready did not rise after the 1 us ramp"
end
if at_ref_slow > 0 & t_settle_slow > 0
  let ref_ramp_settle_us = max(t_settle_slow - 100u, 0)*1e6
  echo "ref_ramp_settle_us = $&ref_ramp_settle_us"
else
  echo "ERROR: reference did not settle after the 100 us ramp"
end
if at_ref_fast > 0 & t_settle_fast > 0
  let ref_ramp1_settle_us = max(t_settle_fast - 1u, 0)*1e6
  echo "ref_ramp1_settle_us = $&ref_ramp1_settle_us"
else
  echo "ERROR: reference did not settle after the 1 us ramp"
end
echo "ready_glitches = $&glitches"
.endc
.end
