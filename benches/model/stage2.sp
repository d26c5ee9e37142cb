ZINDA model: second stage current against o1
.include @HEADER@
.include @NETLIST@

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* SECOND STAGE WITH ITS BIAS
xref vdd 0 pd pd_b vbn vbp zinda_ref
xbias vdd 0 pd vbn vbp pd_b tie tie_b ready ibias vrn zinda_bias
xs2 vdd 0 o1 ncm x2 pd pd_b zinda_stage2
Vo1 o1 0 dc @O1@

* ncm is held, so the curve is M5a's through the mirror. What reaches M5b in band is linear and
* lies in the AC runs.
Vncm ncm 0 dc @NCM@

* x2 is held, so the stage's current into x2 is found against o1.
Vx2 x2 0 dc @X2@

* The blocks start from their state in the follower, so the bias latch is found set.
.nodeset @NODESET@
.options method=gear itl1=500 rshunt=1e15
.include @OPERATING_POINT@
.control
set wr_singlescale
set wr_vecnames
dc Vo1 @O1_LOW@ @O1_HIGH@ @O1_STEP@
let deviation = v(o1) - @O1@
let current = i(Vx2)
wrdata stage2_dc.txt deviation current
.endc
.end
