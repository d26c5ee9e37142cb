.subckt zinda_output vdd vss o1 x2 out vrn pd pd_b tie tie_b vbp

* OUTPUT DEVICES
XMPO out x2 vdd vdd sg13_lv_pmos w=150u l=0.5u ng=20  ; 15 x M6a, short and wide for gm/ID with little gate on x2
XMNO out gn sn vss sg13_lv_nmos w=120u l=1u ng=16  ; 7.5 um fingers, about 106 uA at tt, wide for gm per uA
XMFO sn soft vss vss sg13_lv_nmos w=60u l=0.13u ng=8 ; footer scaled like the replica's

* FOOTER SOFT START
* The footer's gate is charged from a copy of the reference after pd falls, so MNO sinks little
* until stage 2, which wakes with the same reference, has pulled x2 down and MPO conducts.
XMSP soft vbp vdd vdd sg13_lv_pmos w=1.3u l=2u       ; Iref/12 into XCSS, 0.05 to 0.12 V/us over the corners
XMSN soft pd vss vss sg13_lv_nmos w=0.5u l=0.13u     ; empties XCSS within the power-down pulse
XCSS soft vss cap_cmim w=26u l=26u                    ; 1 pF

* CLASS-AB COUPLING
XCAB gn x2 cap_cmim w=36u l=36u                       ; 2 pF against the gate of MNO
Cp_cab x2 vss 100f
XCff o1 gn cap_cmim w=66u l=66u                       ; 6.5 pF, drives MNO from o1 above the inner loop's crossover, for gain margin at fast_hot
Cp_cff gn vss 340f
XMNSr nsg nsg vrn vss sg13_lv_nmos w=10u l=1u        ; replica diode of the gate resistor
XMPns nsg x2 vdd vdd sg13_lv_pmos w=0.15u l=4u        ; about 20 nA, a 1:500 copy of M6a
XMNS1 gn nsg vrn vss sg13_lv_nmos w=1u l=1u          ; 1:10 of the replica at its own length, near 10 MOhm
XMTn3 gn tie vrn vss sg13_lv_nmos w=4u l=2u         ; as the pair ties
XMTp3 gn tie_b vrn vrn sg13_lv_pmos w=4u l=1u

* COMPENSATION
XCc1 o1 c1 cap_cmim w=47u l=47u                       ; 3.3 pF, unity gain at 3.3 to 5.0 MHz over the corners
XRz1 c1 out vss rppd w=1u l=20u b=0                   ; 5 kOhm, its zero sets the unity-gain frequency at slow_cold
Cp_cc1 c1 vss 100f
XCc2 x2 c2 cap_cmim w=48u l=48u                       ; 3.5 pF, with the wider MNO and the larger Cff it lifts the unity-gain frequency at slow_hot
XRz2 c2 out vss rppd w=1u l=25u b=0                   ; 6.5 kOhm, a larger zero flattens the loop gain up to the output poles
Cp_cc2 c2 vss 37f

* WIRE LOADS
Cw_out out vss 20f
Cw_gn gn vss 5f
Cw_soft soft vss 2f

.ends zinda_output
