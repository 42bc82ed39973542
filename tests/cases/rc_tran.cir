* RC step response, transient written with wrdata
V1 in 0 pulse(0 1 1u 10n 10n 1 2)
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 6u
wrdata rc_tran.dat v(out) v(in)
.endc
.end
