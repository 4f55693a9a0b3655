* fast_1p32V_105C_sample_3
.lib models.lib mos_ff_mismatch
.option seed=3 method=gear reltol=1e-3
.temp 105
