.subckt zinda_stage2 vdd vss o1 ncm x2 pd pd_b

* DIFFERENTIAL PAIR ON O1 AND NCM
XM5a d5 o1 s5a vss sg13_lv_nmos w=16u l=4u ng=4       ; 2 x M3, 10 uA for the inner Miller loop
XM5b x2 n5 s5b vss sg13_lv_nmos w=16u l=4u ng=4       ; matched to M5a

* NCM FILTER
* ncm follows o2 above the load's corner, so M5b takes only its DC level. Otherwise it feeds o2 forward
* around the Miller node and flattens the loop gain near the unity-gain frequency.
XRf ncm n5 vss rhigh w=0.5u l=340u b=0                ; 1 MOhm
XCf n5 vss cap_cmim w=26u l=26u                       ; 1 pF, corner near 160 kHz
XMF5a s5a pd_b vss vss sg13_lv_nmos w=8u l=0.13u
XMF5b s5b pd_b vss vss sg13_lv_nmos w=8u l=0.13u

* MIRROR LOAD
XM6a d5 d5 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2     ; sets x2 for MPO at 1:15
XM6b x2 d5 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* POWER-DOWN PULL-UPS
XMP5 d5 pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMPx x2 pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* WIRE LOADS
Cw_d5 d5 vss 5f
Cw_x2 x2 vss 10f

.ends zinda_stage2
