* header without device models
.temp 25
.param vdd=3.3
