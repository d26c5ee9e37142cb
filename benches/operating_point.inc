* OPERATING POINT
* Newton's method misses the point for some mismatch samples, and ngspice then falls back to a
* transient whose end state is not the circuit's. The fallback is cut to 2 ps, so a miss shows as
* ready low, and op is run again from that state with other pivot and gmin settings. In a deck whose
* supply is a ramp, the fallback ends with the supply near zero, where ready passes against v(vdd)
* (seen in the powerup bench at slow_cold with the core extracted), so the supply is checked against
* its parameter too.
.csparam op_vdd={vdd}
.control
optran 1 1 1 1p 2p 0
let attempt = 0
let found = 0
while attempt < 8 & found = 0
  if attempt = 1
    option pivtol=1e-15 pivrel=1e-5
  end
  if attempt = 3
    option pivtol=1e-13 pivrel=1e-3 gmin=1e-13
  end
  if attempt = 4
    option gmin=1e-12 reltol=1e-4
  end
  if attempt = 6
    option reltol=1e-3 abstol=1e-13
  end
  op
  let attempt = attempt + 1
  if v(vdd) > 0.9*op_vdd
    if v(ready) > 0.9*v(vdd)
      let found = 1
    end
  end
end
if found = 0
  echo "ERROR: no operating point with the supply up and ready high in 8 attempts"
  quit 1
end
.endc
