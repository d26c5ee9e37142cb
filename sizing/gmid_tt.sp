gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos, corner tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.include gmid_bench.inc
.end
