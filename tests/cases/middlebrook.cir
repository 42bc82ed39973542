* Two-pole loop broken by Middlebrook double injection
* voltage injection copy
E1v n1v 0 xv 0 -1000
R1v n1v n2v 1k
C1v n2v 0 1.59155u
E2v n3v 0 n2v 0 1
R2v n3v yv 1k
Vinj xv yv dc 0 ac 1
Rlv xv 0 10k
Clv xv 0 1.75070n

* current injection copy
E1i n1i 0 xi 0 -1000
R1i n1i n2i 1k
C1i n2i 0 1.59155u
E2i n3i 0 n2i 0 1
R2i n3i yi 1k
* both sense sources point from the driving side towards the load
Vsy yi m 0
Vsx m xi 0
Iinj 0 m dc 0 ac 1
Rli xi 0 10k
Cli xi 0 1.75070n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1 10meg
let tv = -v(yv)/v(xv)
let ti = -i(vsy)/i(vsx)
wrdata middlebrook.dat tv ti
.endc
.end
