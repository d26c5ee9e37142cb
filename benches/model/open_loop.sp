ZINDA model: open-loop response in the inverting connection
.include @HEADER@
.include @NETLIST@
.include @TOP@

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* ready drives a gate whose drain current tells that each AC run found its operating point with ready
* high.
Xready_load vdd ready 0 0 sg13_lv_nmos w=0.5u l=0.5u

* GAIN -1 ABOUT VDD-0.3 V
* The amplifier's own gain is out over the voltage between its inputs, with the loading of the
* feedback network and the load, and the input common mode held. A second run drives a current into
* out, so the responses to the output stage's current are found with the input difference taken out.
Vcm cm 0 {vdd-0.3}
Rs cm inp 1k
Vin in 0 dc {vdd-0.3} ac 1
Rin in inn 100k
Rf inn out 100k
xdut vdd 0 inp inn out pd ready zinda
CL out 0 33p
* A current into out, the output stage's in the model, is the second excitation, and a current into
* x2, the second stage's, the third.
Iinject 0 out dc 0 ac 0
Ix2 0 xdut.x2 dc 0 ac 0

.nodeset v(ready)={vdd} v(xdut.xbias.charge)={vdd} v(xdut.xbias.lvl)={vdd} v(xdut.xbias.lvl_b)=0 v(xdut.xcm.vint)=0.25 v(out)={vdd-0.3} v(inn)={vdd-0.3}
.options method=gear itl1=500 rshunt=1e15
.include @OPERATING_POINT@
.control
set wr_singlescale
set wr_vecnames
* INPUT DRIVEN
* Each AC run repeats its own operating point, which can miss, so a run is made again with the
* operating-point search's settings in turn until ready is high (seen at slow_cold).
let attempt = 0
let found = 0
while attempt < 8 & found = 0
.include @RETRY@
  ac dec 20 1e-3 1e9
  let attempt = attempt + 1
  if @n.xready_load.nsg13_lv_nmos[ids] > 1e-6
    let found = 1
  end
end
let ac_ready_a = @n.xready_load.nsg13_lv_nmos[ids]
echo "ac_ready_a = $&ac_ready_a"
let difference = v(inp)-v(inn)
let difference_re = real(difference)
let difference_im = imag(difference)
let out_re = real(v(out))
let out_im = imag(v(out))
let x2_re = real(v(xdut.x2))
let x2_im = imag(v(xdut.x2))
let o1_re = real(v(xdut.o1))
let o1_im = imag(v(xdut.o1))
let coupling = v(xdut.xout.gn)/v(xdut.x2)
let coupling_re = real(coupling)
wrdata input_driven.txt difference_re difference_im out_re out_im x2_re x2_im o1_re o1_im coupling_re

* CURRENT INTO OUT
alter Vin acmag=0
alter Iinject acmag=1
let attempt = 0
let found = 0
while attempt < 8 & found = 0
.include @RETRY@
  ac dec 20 1e-3 1e9
  let attempt = attempt + 1
  if @n.xready_load.nsg13_lv_nmos[ids] > 1e-6
    let found = 1
  end
end
let current_ready_a = @n.xready_load.nsg13_lv_nmos[ids]
echo "current_ready_a = $&current_ready_a"
let difference = v(inp)-v(inn)
let difference_re = real(difference)
let difference_im = imag(difference)
let out_re = real(v(out))
let out_im = imag(v(out))
let x2_re = real(v(xdut.x2))
let x2_im = imag(v(xdut.x2))
let o1_re = real(v(xdut.o1))
let o1_im = imag(v(xdut.o1))
wrdata current_driven.txt difference_re difference_im out_re out_im x2_re x2_im o1_re o1_im

* CURRENT INTO X2
alter Iinject acmag=0
alter Ix2 acmag=1
let attempt = 0
let found = 0
while attempt < 8 & found = 0
.include @RETRY@
  ac dec 20 1e-3 1e9
  let attempt = attempt + 1
  if @n.xready_load.nsg13_lv_nmos[ids] > 1e-6
    let found = 1
  end
end
let stage2_ready_a = @n.xready_load.nsg13_lv_nmos[ids]
echo "stage2_ready_a = $&stage2_ready_a"
let difference = v(inp)-v(inn)
let difference_re = real(difference)
let difference_im = imag(difference)
let out_re = real(v(out))
let out_im = imag(v(out))
let x2_re = real(v(xdut.x2))
let x2_im = imag(v(xdut.x2))
let o1_re = real(v(xdut.o1))
let o1_im = imag(v(xdut.o1))
wrdata stage2_driven.txt difference_re difference_im out_re out_im x2_re x2_im o1_re o1_im
.endc
.end
