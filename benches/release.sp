ZINDA gate release testbench
.include cells/zinda.spice
.param tramp=1u
.csparam tstop={tramp+50u}

* The circuit and its element order are the power-up bench's, so a seed draws the same mismatch in
* both benches. No operating point is searched: the transient starts from the supply at zero.
.include powerup_follower.inc
.control
save vdd ready xdut.tie xdut.xbias.lvl_b
tran 10n $&tstop
let last = length(time)-1
let ready_pct = 100*v(ready)[last]/v(vdd)[last]
let tie_low_pct = 100*(v(vdd)[last]-v(xdut.tie)[last])/v(vdd)[last]
let lvl_b_pct = 100*v(xdut.xbias.lvl_b)[last]/v(vdd)[last]
echo "ready_pct = $&ready_pct"
echo "tie_low_pct = $&tie_low_pct"
echo "lvl_b_pct = $&lvl_b_pct"
.endc
.end
