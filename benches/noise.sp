ZINDA input noise testbench
.include cells/zinda.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Cready ready 0 10f

* FOLLOWER AT VDD-0.3 V
* The source resistance is made noiseless so the figure is the amplifier's own.
Vcm cm 0 dc {vdd-0.3} ac 1
Rs cm inp 1k noisy=0
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
Rfb out inn 1k noisy=0

* The detector latch, the follower loop and the pair-current loop make the operating point hard to
* find, so the powered-up state is given as a first guess.
.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear itl1=500 rshunt=1e15
.include operating_point.inc
.control
let ready_v = v(ready)
echo "ready_v = $&ready_v"
let dg1 = 1000*(v(xdut.xin.g1)-v(xdut.ibias))
let dg2 = 1000*(v(xdut.xin.g2)-v(xdut.ibias))
echo "dg1_mv = $&dg1"
echo "dg2_mv = $&dg2"
noise v(out) Vcm dec 10 1e5 1e6
setplot noise1
let vn = 1e9*inoise_spectrum
let vn_100khz_nv = vn[0]
let vn_1mhz_nv = vn[length(vn)-1]
echo "vn_1mhz_nv = $&vn_1mhz_nv"
echo "vn_100khz_nv = $&vn_100khz_nv"
.endc
.end
