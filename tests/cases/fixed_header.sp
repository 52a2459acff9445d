* header for the ideal cases
.param vdd=1.2
.temp 25
