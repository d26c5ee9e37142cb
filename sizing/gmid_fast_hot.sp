gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos, corner fast_hot
.lib cornerMOSlv.lib mos_ff
.temp 85
.include gmid_bench.inc
.end
