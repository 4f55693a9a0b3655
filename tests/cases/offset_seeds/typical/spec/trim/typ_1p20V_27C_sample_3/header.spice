* typ_1p20V_27C_sample_3
.lib models.lib mos_tt_mismatch
.option seed=3 method=gear reltol=1e-3
.temp 27
