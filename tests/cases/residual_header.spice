* stand-in for signoff's header: no models, 85 C, 3.6 V
.temp 85
.param vdd=3.6
