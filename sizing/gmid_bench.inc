* SOURCES
* vg is the gate-source magnitude for both polarities. egp mirrors it onto the
* PMOS gates, so one sweep covers every device.
vg g 0 0
egp gp 0 g 0 -1
vdn dn 0 0.3
vdp dp 0 -0.3
vwell well 0 -0.3

* NMOS, SOURCE AND BULK AT 0
xnmos_l0p5 dn g 0 0 sg13_lv_nmos w=10u l=0.5u
xnmos_l1 dn g 0 0 sg13_lv_nmos w=10u l=1u
xnmos_l2 dn g 0 0 sg13_lv_nmos w=10u l=2u
xnmos_l4 dn g 0 0 sg13_lv_nmos w=10u l=4u

* PMOS, WELL ON SOURCE
xpmos_l0p5 dp gp 0 0 sg13_lv_pmos w=10u l=0.5u
xpmos_l1 dp gp 0 0 sg13_lv_pmos w=10u l=1u
xpmos_l2 dp gp 0 0 sg13_lv_pmos w=10u l=2u
xpmos_l4 dp gp 0 0 sg13_lv_pmos w=10u l=4u

* PMOS, WELL 0.3 V BELOW SOURCE
xpforward_l0p5 dp gp 0 well sg13_lv_pmos w=10u l=0.5u
xpforward_l1 dp gp 0 well sg13_lv_pmos w=10u l=1u
xpforward_l2 dp gp 0 well sg13_lv_pmos w=10u l=2u
xpforward_l4 dp gp 0 well sg13_lv_pmos w=10u l=4u

* PMOS DIODE, WELL ON SOURCE
xpdiode_l2 gp gp 0 0 sg13_lv_pmos w=10u l=2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Save every operating-point vector before the sweep. An unsaved @ vector
* is still accepted by wrdata, but it repeats the last point on every row.
foreach device nmos_l0p5 nmos_l1 nmos_l2 nmos_l4
  save @n.x{$device}.nsg13_lv_nmos[ids] @n.x{$device}.nsg13_lv_nmos[gm] @n.x{$device}.nsg13_lv_nmos[gmb]
  save @n.x{$device}.nsg13_lv_nmos[gds] @n.x{$device}.nsg13_lv_nmos[cgg] @n.x{$device}.nsg13_lv_nmos[vth]
end
foreach device pmos_l0p5 pmos_l1 pmos_l2 pmos_l4 pforward_l0p5 pforward_l1 pforward_l2 pforward_l4 pdiode_l2
  save @n.x{$device}.nsg13_lv_pmos[ids] @n.x{$device}.nsg13_lv_pmos[gm] @n.x{$device}.nsg13_lv_pmos[gmb]
  save @n.x{$device}.nsg13_lv_pmos[gds] @n.x{$device}.nsg13_lv_pmos[cgg] @n.x{$device}.nsg13_lv_pmos[vth]
end

dc vg -0.2 0.95 0.005

* ONE FILE PER DEVICE
foreach device nmos_l0p5 nmos_l1 nmos_l2 nmos_l4
  wrdata {$device}.dat @n.x{$device}.nsg13_lv_nmos[ids] @n.x{$device}.nsg13_lv_nmos[gm] @n.x{$device}.nsg13_lv_nmos[gmb] @n.x{$device}.nsg13_lv_nmos[gds] @n.x{$device}.nsg13_lv_nmos[cgg] @n.x{$device}.nsg13_lv_nmos[vth]
end
foreach device pmos_l0p5 pmos_l1 pmos_l2 pmos_l4 pforward_l0p5 pforward_l1 pforward_l2 pforward_l4 pdiode_l2
  wrdata {$device}.dat @n.x{$device}.nsg13_lv_pmos[ids] @n.x{$device}.nsg13_lv_pmos[gm] @n.x{$device}.nsg13_lv_pmos[gmb] @n.x{$device}.nsg13_lv_pmos[gds] @n.x{$device}.nsg13_lv_pmos[cgg] @n.x{$device}.nsg13_lv_pmos[vth]
end
.endc
