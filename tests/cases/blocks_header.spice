* Stand-in header, no kit models
.temp 27
.param vdd=1.8
