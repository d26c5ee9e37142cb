.subckt zinda_ref vdd vss pd pd_b vbn vbp
.ends zinda_ref
