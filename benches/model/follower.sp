ZINDA model: follower operating point and noise
.include @HEADER@
.include @NETLIST@
.include @TOP@

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* ready drives a gate whose drain current tells that the noise run found its operating point with
* ready high.
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* FOLLOWER AT VDD-0.3 V
* The source and feedback resistors are noiseless, so the noise is the amplifier's own.
Vcm cm 0 dc {vdd-0.3} ac 1
Rs cm inp 1k noisy=0
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Rfb out inn 1k noisy=0

.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear itl1=500 rshunt=1e15
.include @OPERATING_POINT@
.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
let op_inp = v(inp)
let op_inn = v(inn)
let op_out = v(out)
let op_o1 = v(xdut.o1)
let op_x2 = v(xdut.x2)
let op_gn = v(xdut.xout.gn)
let op_ncm = v(xdut.ncm)
let op_ready = v(ready)
echo "op_inp = $&op_inp"
echo "op_inn = $&op_inn"
echo "op_out = $&op_out"
echo "op_o1 = $&op_o1"
echo "op_x2 = $&op_x2"
echo "op_gn = $&op_gn"
echo "op_ncm = $&op_ncm"
echo "op_ready = $&op_ready"
* The bias block's nodes start the block decks in the same state of its latch.
print all

* BUFFER NOISE
noise v(out) Vcm dec 20 10 1e7
let noise_ready_a = @n.xready_load.nsg13_lv_nmos[ids]
echo "noise_ready_a = $&noise_ready_a"
* The spectra are the plot before the integrated noise, whatever number the operating-point search
* left the plots at.
setplot previous
wrdata buffer_noise.txt inoise_spectrum
.endc
.end
