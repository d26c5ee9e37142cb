wrdata layouts for the reader tests
vin in 0 pwl(0 0 2u 0.4 4u 0.2)
r1 in out 1k
c1 out 0 1n
.control
set numdgt=12
tran 0.5u 6u 0 0.5u
wrdata pairs.txt v(in) v(out)
set wr_vecnames
wrdata pairs_names.txt v(in) v(out)
set wr_singlescale
wrdata single_names.txt v(in) v(out)
unset wr_vecnames
wrdata single.txt v(in) v(out)
let start = 1u
let final_settle_us = v(out)[length(v(out)) - 1]
print start final_settle_us > settle_ref.txt
.endc
.end
