.subckt zinda_input vdd vss inp inn o1 ncm ibias pd pd_b tie tie_b
.ends zinda_input
