* RC low-pass, ac sweep written with wrdata
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10meg
let gain_db = db(v(out))
wrdata rc_ac.dat v(out) i(v1) gain_db
.endc
.end
