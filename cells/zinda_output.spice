.subckt zinda_output vdd vss o1 x2 out vrn pd pd_b tie tie_b
.ends zinda_output
