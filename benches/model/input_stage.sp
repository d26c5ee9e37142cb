ZINDA model: input stage noise and pair transfer
.include @HEADER@
.include @NETLIST@

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* INPUT STAGE WITH ITS BIAS, ITS PAIR-CURRENT LOOP AND THE SECOND STAGE AS LOAD
xref vdd 0 pd pd_b vbn vbp zinda_ref
xbias vdd 0 pd vbn vbp pd_b tie tie_b ready ibias vrn zinda_bias
xin vdd 0 inp inn o1 ncm ibias pd pd_b tie tie_b isns vcmc zinda_input
xcm vdd 0 isns vcmc ibias vbp pd pd_b tie tie_b zinda_cmloop
xs2 vdd 0 o1 ncm x2 pd pd_b zinda_stage2

* o1 and x2 are held at the follower's values, and the current into o1 is sensed as 1 V per uA.
Vo1 o1_held 0 dc @O1@
Vsense o1 o1_held 0
Hsense sense 0 Vsense 1e6
Vx2 x2 0 dc @X2@

* INPUTS AT THE FOLLOWER'S VALUES
Vinp inp_source 0 dc @INP@ ac 1
Rs inp_source inp 1k noisy=0
* For the pair's transfer, inn alone swings at the tone, as in the inverting connection, so the
* floating gates follow inn through Cin.
Vinn inn_source 0 dc @INN@ sin(@INN@ @PAIR_AMPLITUDE@ @TONE@)
Rn inn_source inn 1k noisy=0

* The blocks start from their state in the follower, so the bias latch is found set.
.nodeset @NODESET@
.options method=gear itl1=500 rshunt=1e15
.include @OPERATING_POINT@
.control
set wr_singlescale
set wr_vecnames

* INPUT-REFERRED NOISE
noise v(sense) Vinp dec 20 10 1e7
let noise_ready_a = @n.xready_load.nsg13_lv_nmos[ids]
echo "noise_ready_a = $&noise_ready_a"
* The spectra are the plot before the integrated noise, whatever number the operating-point search
* left the plots at.
setplot previous
wrdata input_noise.txt inoise_spectrum

* PAIR TRANSFER AT THE TONE
* A DC sweep would hold the floating gates on their resistors and give the bulk-driven pair alone, and
* a fast ramp misses part of how the pair bends at the tone.
tran @PAIR_STEP@ @PAIR_STOP@
linearize
let tone_ready_a = @n.xready_load.nsg13_lv_nmos[ids]
echo "tone_ready_a = $&tone_ready_a"
let current = i(Vsense)
let deviation = v(inp) - v(inn) - (@INP@ - @INN@)
wrdata pair_tone.txt deviation current
.endc
.end
