ZINDA model reader case: prints one figure of @NAME@
V1 a 0 dc 1
R1 a 0 @OHMS@
.control
op
let current = -i(V1)
echo "@NAME@ = $&current"
.endc
.end
