* hot corner, as signoff writes it
.option seed=1 method=gear reltol=1e-4
.temp 105
.param vdd=1.32
.param vcm=0.6
.param vref=0.05
.param ibias=1e-05
