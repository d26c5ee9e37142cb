.include zinda_ref.spice
.include zinda_bias.spice
.include zinda_input.spice
.include zinda_stage2.spice
.include zinda_output.spice
.include zinda_cmloop.spice

.subckt zinda vdd vss inp inn out pd ready
xref vdd vss pd pd_b vbn vbp zinda_ref
xbias vdd vss pd vbn vbp pd_b tie tie_b ready ibias vrn zinda_bias
xin vdd vss inp inn o1 ncm ibias pd pd_b tie tie_b isns vcmc zinda_input
xcm vdd vss isns vcmc ibias vbp pd pd_b tie tie_b zinda_cmloop
xs2 vdd vss o1 ncm x2 pd pd_b zinda_stage2
xout vdd vss o1 x2 out vrn pd pd_b tie tie_b vbp zinda_output
.ends zinda
