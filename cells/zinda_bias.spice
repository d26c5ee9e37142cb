.subckt zinda_bias vdd vss pd vbn vbp pd_b tie tie_b ready ibias vrn
.ends zinda_bias
