* cold_fast
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include /kit/continuous/parameters_fet_ff.spice
.include /kit/continuous/parameters_res_low.spice
.include /kit/continuous/parameters_cap_low.spice
.include /kit/continuous/models_global.spice
.include /kit/continuous/models_fet.spice
.include /kit/corners/ff.spice
.include /kit/corners/ff/specialized_cells.spice
.include /kit/rescap/res_low__cap_low.spice
.include /kit/rescap/res_low__cap_low__lin.spice
.option seed=1
.temp 0
.param vdd=1.98
