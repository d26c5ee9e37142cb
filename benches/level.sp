ZINDA supply level testbench
.include cells/zinda_ref.spice
.include cells/zinda_bias.spice

* SUPPLY SWEPT WITH PD LOW
vdd vdd 0 {vdd}
vpd pd 0 0
xref vdd 0 pd pd_b vbn vbp zinda_ref
xbias vdd 0 pd vbn vbp pd_b tie tie_b ready ibias vrn zinda_bias
vload vdd load_source 0
vload_well load_source load_well 0.3
xload ibias ibias load_source load_well sg13_lv_pmos w=12u l=2u

.option reltol=1e-5 gmin=1e-15
.control
set num_threads=1
dc vdd 0.45 0.9 5m

* While the reference is still starting, lvl can sit high at a low supply, so the level is the last
* rising crossing of half the supply. The trip is where lvl_b, which empties the timer, last falls
* through half the supply.
let half_margin = v(xbias.lvl) - v(vdd)/2
meas dc level_v find v(vdd) when half_margin=0 rise=last
let trip_margin = v(xbias.lvl_b) - v(vdd)/2
meas dc trip_v find v(vdd) when trip_margin=0 fall=last
let at_top = half_margin[length(half_margin)-1]
if at_top < 0
  echo "ERROR: lvl is low at the top of the sweep"
  quit 1
end
.endc
.end
