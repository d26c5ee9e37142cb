gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos, corner slow_cold
.lib cornerMOSlv.lib mos_ss
.temp -20
.include gmid_bench.inc
.end
