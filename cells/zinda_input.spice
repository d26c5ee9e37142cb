.subckt zinda_input vdd vss inp inn o1 ncm ibias pd pd_b tie tie_b isns vcmc

* PAIR AND REPLICA
* M1 and M2, like M3 and M4, are drawn as two halves each in ABBA order, which LVS merges.
XM1 o1 g1 vdd inp sg13_lv_pmos w=60u l=2u ng=10      ; 120 um2 for offset through the bulk, weak inversion at 5 uA
XM2 o2 g2 vdd inn sg13_lv_pmos w=60u l=2u ng=10      ; matched to M1
XMR ibias ibias vdd inp sg13_lv_pmos w=12u l=2u ng=2  ; 1:5 of the pair, its well follows the common mode

* COUPLING CAPACITORS
* Four units per capacitor, interleaved ABBA, within 0.2% of one 45 x 45 um unit. The unit sides
* are whole steps of the Vmim pitch (1.26 um less 0.12 um), because Magic's full DRC flags MIM.e on
* a cmim whose via array stops short of 0.36 um from the edge.
XCin1a g1 inp cap_cmim w=17.52u l=28.86u              ; 3 pF keeps the gate attenuation near 0.75
XCin1b g1 inp cap_cmim w=17.52u l=28.86u
XCin1c g1 inp cap_cmim w=17.52u l=28.86u
XCin1d g1 inp cap_cmim w=17.52u l=28.86u
XCin2a g2 inn cap_cmim w=17.52u l=28.86u
XCin2b g2 inn cap_cmim w=17.52u l=28.86u
XCin2c g2 inn cap_cmim w=17.52u l=28.86u
XCin2d g2 inn cap_cmim w=17.52u l=28.86u

* PAIR-CURRENT LOOP COUPLING
* Eight units per side, twice Cin, so vcmc needs about 0.15 V for a 0.2 V common-mode step. The
* units are interleaved with the Cin arrays, so Ccm1 and Ccm2 match to the unit. Each array returns
* to vcmc through its own Rk, whose corner with Ccm lies well below 100 kHz, so Ccm floats with its
* gate over the signal band and the thermal current of Rk reaching the gate is small at 1 MHz.
XRk1 cb1 vcmc vss rhigh w=0.5u l=590u b=0            ; 1.9 MOhm at tt, corner near 14 kHz with Ccm
XRk2 cb2 vcmc vss rhigh w=0.5u l=590u b=0
XCcm1a g1 cb1 cap_cmim w=17.52u l=28.86u
XCcm1b g1 cb1 cap_cmim w=17.52u l=28.86u
XCcm1c g1 cb1 cap_cmim w=17.52u l=28.86u
XCcm1d g1 cb1 cap_cmim w=17.52u l=28.86u
XCcm1e g1 cb1 cap_cmim w=17.52u l=28.86u
XCcm1f g1 cb1 cap_cmim w=17.52u l=28.86u
XCcm1g g1 cb1 cap_cmim w=17.52u l=28.86u
XCcm1h g1 cb1 cap_cmim w=17.52u l=28.86u
XCcm2a g2 cb2 cap_cmim w=17.52u l=28.86u
XCcm2b g2 cb2 cap_cmim w=17.52u l=28.86u
XCcm2c g2 cb2 cap_cmim w=17.52u l=28.86u
XCcm2d g2 cb2 cap_cmim w=17.52u l=28.86u
XCcm2e g2 cb2 cap_cmim w=17.52u l=28.86u
XCcm2f g2 cb2 cap_cmim w=17.52u l=28.86u
XCcm2g g2 cb2 cap_cmim w=17.52u l=28.86u
XCcm2h g2 cb2 cap_cmim w=17.52u l=28.86u

* PSEUDO-RESISTORS
* The pair leaks about 15 pA of gate current per device, so the gate resistors are biased channels
* of about 30 MOhm rather than off devices. Their wells sit on vqfg, which keeps the junctions beside
* the floating gates at zero bias.
XMPSr psg psg ibias ibias sg13_lv_pmos w=10u l=1u     ; replica diode of the gate resistors
XMNps psg ncm vss vss sg13_lv_nmos w=0.15u l=20u      ; about 30 nA from the load's gate line
XMPS1 xl1 psg ibias ibias sg13_lv_pmos w=1.2u l=4u    ; 1:33 of the replica, near 30 MOhm, large for matching
XMPS2 xl2 psg ibias ibias sg13_lv_pmos w=1.2u l=4u

* GATE CURRENT LIMITERS
* A gate lifted above the bias line turns its PMOS resistor on exponentially, and a common-mode step
* up would leave a differential charge on the gates while the loop pulls them back through Rk. An
* NMOS in series, its gate a diode's level above the bias line, caps that current at the diode's 2 to
* 11 nA over the corners, a few times the resistor's rest current, and adds 3 to 12 MOhm at rest.
XMLa1 g1 gnl xl1 vss sg13_lv_nmos w=4u l=1u           ; matched to the diode
XMLa2 g2 gnl xl2 vss sg13_lv_nmos w=4u l=1u
XMLd gnl gnl ibias vss sg13_lv_nmos w=4u l=1u
XMLs gnl ibias vdd vdd sg13_lv_pmos w=0.3u l=4u       ; 5 nA at tt, a small copy of MR with its well on vdd

* TIES
XMTn1 g1 tie ibias vss sg13_lv_nmos w=4u l=2u         ; long channel still conducts at the bias line at slow_cold
XMTp1 g1 tie_b ibias ibias sg13_lv_pmos w=4u l=1u      ; restores a 3 pF gate within about 1 us
XMTn2 g2 tie ibias vss sg13_lv_nmos w=4u l=2u
XMTp2 g2 tie_b ibias ibias sg13_lv_pmos w=4u l=1u
XMTn3 vcmc tie ibias vss sg13_lv_nmos w=4u l=2u       ; vcmc rests on the bias line with the gates
XMTp3 vcmc tie_b ibias ibias sg13_lv_pmos w=4u l=1u
XMup ibias pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u     ; bias line to vdd in power-down

* LOADS
XM3 o1 ncm s3 vss sg13_lv_nmos w=8u l=4u ng=2         ; strong inversion keeps gm3 under gm1
XM4 o2 ncm s4 vss sg13_lv_nmos w=8u l=4u ng=2
XMF3 s3 pd_b vss vss sg13_lv_nmos w=4u l=0.13u        ; footer, cuts leakage of the long load
XMF4 s4 pd_b vss vss sg13_lv_nmos w=4u l=0.13u
XM3s isns ncm s3s vss sg13_lv_nmos w=4u l=4u          ; one finger of M3, senses half the mean pair current
XMF3s s3s pd_b vss vss sg13_lv_nmos w=2u l=0.13u      ; footer scaled like the sense
* R1 and R2 are drawn as ten segments each, interleaved ABBA, which LVS merges in series.
XR1 o1 ncm vss rhigh w=0.5u l=474u b=0                ; 1.4 MOhm, A1 limited by the drains' own resistance
XR2 o2 ncm vss rhigh w=0.5u l=474u b=0
* CR sits across R2 alone. M4 becomes a diode above the load's corner and M3 mirrors the inn current
* into o1. A shunt across R1 too would feed ncm into o1 with the wrong sign above gm3/CR.
* CR2 is large against the 0.75 pF of gate on ncm, so that M3 mirrors the inn current at MHz as M1 sends
* the inp current, and a common-mode step does not reach o1. Its corner with R2, near 130 kHz, lies
* below the pair-current loop's crossover, which the loop's margins tolerate.
XCR2a o2 ncm cap_cmim w=13.74u l=4.92u                ; three units on the Vmim pitch, 0.9 pF in all
XCR2b o2 ncm cap_cmim w=8.7u l=3.66u
XCR2c o2 ncm cap_cmim w=17.52u l=28.86u               ; a Cin unit

* POWER-DOWN CLAMPS
XMC1 o1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMC2 o2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMCn ncm pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* WELL JUNCTIONS
* The pair's n-wells (inp and inn) have their junction to the substrate in no kit device, and
* Magic's extraction gives a well no capacitance to the substrate, so this netlist carries neither
* the junction's capacitance nor its leakage.

.ends zinda_input
