ZINDA model: output stage current against its drive and its output voltage
.include @HEADER@
.include @NETLIST@

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* OUTPUT STAGE WITH ITS BIAS
xref vdd 0 pd pd_b vbn vbp zinda_ref
xbias vdd 0 pd vbn vbp pd_b tie tie_b ready ibias vrn zinda_bias
xout vdd 0 o1 x2 out vrn pd pd_b tie tie_b vbp zinda_output
Vo1 o1 0 dc @O1@
Vx2 x2 0 dc @X2@

* In band, CAB moves the gate of MNO by a share of x2, while at DC its gate resistor holds it. The
* sweep drives that gate with the in-phase share found at the tone in the open-loop AC run, so the
* curve is the class-AB stage's own and not a class-A one.
Egn xout.gn gn_offset x2 0 @COUPLING@
Vgn gn_offset 0 dc @GN_OFFSET@

* OUTPUT HELD
* out is held by a source across the swing, so the stage's current into out is found against both
* x2 and out.
Vout out 0 dc @OUT@

* The blocks start from their state in the follower, so the bias latch is found set.
.nodeset @NODESET@
.options method=gear itl1=500 rshunt=1e15
.include @OPERATING_POINT@
.control
set wr_singlescale
set wr_vecnames
dc Vx2 @X2_LOW@ @X2_HIGH@ @X2_STEP@ Vout @OUT_LOW@ @OUT_HIGH@ @OUT_STEP@
let drive = v(x2) - @X2@
let output = v(out) - @OUT@
let current = i(Vout)
wrdata output_dc.txt drive output current
.endc
.end
