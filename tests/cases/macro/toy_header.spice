* toy header, its parameters overridden by the bench
.param vdd=1.0 esr=5 iload=0
