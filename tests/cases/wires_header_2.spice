* tt wire=2
.temp 25
.param vdd=0.7
.param rfactor=1.0
.param cfactor=1.0
.param wire=2
