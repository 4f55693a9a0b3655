* typ_1p20V_27C_sample_2
.lib models.lib mos_tt_mismatch
.option seed=2 method=gear reltol=1e-3
.temp 27
