* fast_1p32V_105C_sample_2
.lib models.lib mos_ff_mismatch
.option seed=2 method=gear reltol=1e-3
.temp 105
