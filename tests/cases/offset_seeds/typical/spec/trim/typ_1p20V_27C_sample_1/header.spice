* typ_1p20V_27C_sample_1
.lib models.lib mos_tt_mismatch
.option seed=1 method=gear reltol=1e-3
.temp 27
