.subckt zinda_cmloop vdd vss isns vcmc ibias vbp pd pd_b tie tie_b

* SENSE MIRROR
* The sense current of M3s is turned round twice, so it sinks from the integrator against the
* target, and a rise of the pair current lowers vint and lifts vcmc.
XMD isns isns vdd vdd sg13_lv_pmos w=24u l=4u ng=12  ; diode for the sense current, 2 um fingers
XMC nsense isns vdd vdd sg13_lv_pmos w=8u l=4u ng=4  ; 1:3 copy, four times the 1:12 copy's current, so its noise on the error is half
XMND nsense nsense nfoot1 vss sg13_lv_nmos w=16u l=8u ng=8
XMNF1 nfoot1 pd_b vss vss sg13_lv_nmos w=1u l=0.13u
XMNC vint nsense nfoot2 vss sg13_lv_nmos w=16u l=8u ng=8 ; drain near the diode's level, so the copy holds its ratio
XMNF2 nfoot2 pd_b vss vss sg13_lv_nmos w=1u l=0.13u

* TARGET
XMT vint vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=8    ; one reference mirror unit, the sense copy at the nominal pair current

* OUTPUT STAGE
* A common-source stage with Miller feedback keeps vint near one gate-source voltage above vss,
* where both integrator inputs stay saturated, and drives vcmc from rail to rail.
XCm vcmc cz cap_cmim w=40u l=40u                      ; 2.4 pF, crossover near 450 kHz, for PSRR+ at 100 kHz
XRz cz vint vss rhigh w=0.5u l=440u b=0              ; 1.4 MOhm at tt, its zero cancels the Rk path's pole and tracks it, both rhigh on MIM
XMCS vcmc vint csfoot vss sg13_lv_nmos w=8u l=1u ng=4
XMCSF csfoot pd_b vss vss sg13_lv_nmos w=4u l=0.13u
XMCL vcmc vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=8    ; 1 uA load, a copy of the reference mirror

* REST LEVEL WHILE TIED
* While tie is high vint is held on a quarter replica of the output stage, which carries the load's
* current at the same density, so vcmc stays on the bias line when the ties open.
XMRL vrep vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2
XMRS vrep vrep rfoot vss sg13_lv_nmos w=2u l=1u ng=1
XMRF rfoot pd_b vss vss sg13_lv_nmos w=1u l=0.13u
XMHn vint tie vrep vss sg13_lv_nmos w=2u l=0.5u
XMHp vint tie_b vrep vdd sg13_lv_pmos w=2u l=0.5u

* DC RETURN
* Ra returns vcmc to the bias line at DC, and its current trims the pair replica, so the integrator
* settles where the pair current meets its target.
XRa vcmc ibias vss rhigh w=0.5u l=147u b=0             ; 400 kOhm

* WIRE AND PLATE LOADS
Cp_cm cz vss 20f
Cw_vcmc vcmc vss 10f
Cw_isns isns vss 5f
Cw_vint vint vss 3f
Cw_nsense nsense vss 2f
Cw_vrep vrep vss 2f

.ends zinda_cmloop
