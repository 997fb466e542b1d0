* header of the synthetic analog level: no models
.temp 27
.param vdd=1.2
