.subckt zinda_stage2 vdd vss o1 ncm x2 pd pd_b
.ends zinda_stage2
