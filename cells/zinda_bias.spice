.subckt zinda_bias vdd vss pd vbn vbp pd_b tie tie_b ready ibias vrn

* POWER-DOWN INVERTER
XMPDP pd_b pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; drives every footer gate of the macro
XMPDN pd_b pd vss vss sg13_lv_nmos w=1u l=0.13u ; turns the footers off within ns

* PAIR BIAS SINK
* The pair current is copied from the PMOS mirror through large long devices, because a copy of the
* 4 um2 reference unit put 10% sigma on the pair current and on the unity-gain frequency.
XMBP bias_diode vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ; 1:1 copy of the reference mirror
XMBD bias_diode bias_diode bias_foot1 vss sg13_lv_nmos w=8u l=4u ng=4 ; 32 um2, about 2% sigma against XMB
XMBF1 bias_foot1 pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; footer
XMB ibias bias_diode bias_foot2 vss sg13_lv_nmos w=8u l=4u ng=4 ; matched to XMBD, long for output resistance
XMBF2 bias_foot2 pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; same footer as XMBD

* OUTPUT NMOS REPLICA LINE
XMVP vrn vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=12 ; 1.5 Iref, restores gn within the tie after Cff kicks it at power-up
XMVN vrn vrn vrn_foot vss sg13_lv_nmos w=2.9u l=1u ; MNO near 106 uA at tt, width found by simulation
XMVF vrn_foot pd_b vss vss sg13_lv_nmos w=1.5u l=0.13u ; scaled with the replica current
XMVK vrn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; only holds vrn in power-down

* SUPPLY LEVEL COMPARATOR
* The gates are released only above the supply at which the follower regulates with them tied.
* Every relative error of Iref moves the level by that share of the drop across XRL, and the drop
* rises with temperature like Iref. The replica diode therefore carries most of the level at a W/L
* of 1, where with XRL shorted it trips within 1 mV from -20 to 85 C, and the drop is about 0.1 V.
* The supply at which the replica passes three quarters of Iref is 0.62 to 0.65 V at the three
* corners and 0.69 to 0.70 V at ss, 0.75 V, 85 C. Below it lvl_b empties the timer and opens its
* latch. The comparator stays on, because it can read high while the reference is still starting,
* and its later low reading undoes that early count.
XMRP stack stack vdd vdd sg13_lv_pmos w=8u l=8u ; W/L of 1, flat with temperature, 64 um2 for matching
XRL stack stack_low vss rppd w=0.5u l=240u b=0 ; about 0.13 MOhm, a small share of the level
XMCS stack_low bias_diode stack_foot vss sg13_lv_nmos w=8u l=4u ng=4 ; Iref, a copy of XMBD
XMCP lvl stack vdd vdd sg13_lv_pmos w=8u l=8u ; the replica's current, matched to XMRP
XMCK lvl bias_diode lvl_foot vss sg13_lv_nmos w=6u l=4u ng=3 ; three quarters of XMCS, interleaved with it
XMCF1 stack_foot pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; power-down footer
XMCF2 lvl_foot pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; a footer of its own, or XMCK conducts backwards into lvl in power-down
XMLK lvl pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds lvl low in power-down
XMLIP lvl_b lvl vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; 0.5 um PMOS for low leakage
XMLIN lvl_b lvl vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum NMOS
XMLV charge lvl_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; empties XCD below the level, far stronger than XMCH
XMCH charge stack vdd vdd sg13_lv_pmos w=2u l=8u ; 1:4 of the replica, Iref/4 into the timer as before

* RAMP SENSE
* While the supply still rises, the current through XCS, copied 4 times,
* outweighs about Iref/30 and holds ramp high, which keeps ready low. Once the
* timer has run out, a falling ramp latches, so supply noise cannot pull ready back.
XCS slope vdd cap_cmim w=36u l=36u ; 2 pF, 15 nA at 7.5 mV/us
Cbottom_sense vdd vss 0.2p
XMSD slope slope vss vss sg13_lv_nmos w=2u l=0.13u ; minimum length leaks least, 2 um for matching
XMSM ramp_b slope vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 4 times XMSD, 1.6 to 2 times the hold needed on a 100 us ramp
XMTH ramp_b vbp vdd vdd sg13_lv_pmos w=0.5u l=2u ; narrow, so its drain edge moves Iref by well under 1%
XMRK ramp_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; only holds ramp_b in power-down
XMRIP ramp ramp_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; 0.5 um PMOS for low leakage
XMRIN ramp ramp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum NMOS
XMRLP ramp_b ramp ramp_latch vdd sg13_lv_pmos w=0.5u l=0.5u ; far stronger than the sense current
XMRLE ramp_latch charge_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; same as XMRLP

* TIMER
* The inverter on charge trips near 0.38 V at slow_cold and 0.63 V at
* fast_hot, which offsets most of the spread of Iref and of XCD.
XCD charge vss cap_cmim w=60u l=60u ; 5.4 pF, ready near 9 us at tt, after the follower has settled with its gates tied
XMDK charge pd vss vss sg13_lv_nmos w=1u l=0.13u ; empties XCD within the power-down pulse
XMIP charge_b charge vdd vdd sg13_lv_pmos w=2u l=0.5u ; strong against XMIN
XMIN charge_b charge vss vss sg13_lv_nmos w=0.15u l=4u ; weak, sets the supply-tracking threshold
XMLP charge charge_b latch vdd sg13_lv_pmos w=0.5u l=0.5u ; latches charge high, far stronger than XMCH
XMLE latch_top pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; releases the latch in power-down
XMLR latch lvl_b latch_top vdd sg13_lv_pmos w=0.5u l=0.5u ; releases the latch below the supply level

* READY
XMRDP1 ready_mid charge_b vdd vdd sg13_lv_pmos w=1u l=0.5u ; 0.5 um PMOS for low leakage
XMRDP2 ready ramp ready_mid vdd sg13_lv_pmos w=1u l=0.5u ; same as XMRDP1
XMRDN1 ready charge_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum NMOS
XMRDN2 ready ramp vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum NMOS

* TIES
XMTP1 tie ready vdd vdd sg13_lv_pmos w=1u l=0.5u ; 50 fF of tie gates in a few ns
XMTP2 tie pd_b vdd vdd sg13_lv_pmos w=1u l=0.5u ; same as XMTP1
XMTN1 tie ready tie_mid vss sg13_lv_nmos w=1u l=0.13u ; stacked pair as strong as one 0.5 um NMOS
XMTN2 tie_mid pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; same as XMTN1
XMTBP tie_b tie vdd vdd sg13_lv_pmos w=1u l=0.5u ; 50 fF of tie gates in a few ns
XMTBN tie_b tie vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum NMOS

* WIRE LOADS
Cw_pd_b pd_b vss 5f
Cw_ibias ibias vss 5f
Cw_bias_diode bias_diode vss 2f
Cw_vrn vrn vss 5f
Cw_charge charge vss 3f
Cw_lvl lvl vss 2f
Cw_lvl_b lvl_b vss 2f
Cw_stack stack vss 3f
Cw_latch_top latch_top vss 1f
Cw_charge_b charge_b vss 2f
Cw_ramp_b ramp_b vss 2f
Cw_ramp ramp vss 2f
Cw_ready ready vss 5f
Cw_tie tie vss 5f
Cw_tie_b tie_b vss 5f
.ends zinda_bias
