* the parameters of a corner, without the kit, for the ideal cells
.param vdd=1.2
.param iref_scale=1.0
.temp 27
