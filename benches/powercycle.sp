ferrule power cycle of the shared supply, the output still charged when vin returns
.include cells/ferrule.spice
.param vdd=1.8 rload=150
* Off for 4/3 of the output's time constant, so vout is near 0.4 V when the supply comes
* back: 200 us at 10 mA and 2 ms at 1 mA.
.param toff={4/3*rload*1u}

* the supply, the reference and the bias collapse together in 10 us from 20 us, stay off,
* then come back together in 10 us as at start-up
vin vin 0 pwl(0 {vdd} 20u {vdd} 30u 0 {30u+toff} 0 {40u+toff} {vdd})
vref vref_src 0 pwl(0 0.6 20u 0.6 30u 0 {30u+toff} 0 {40u+toff} 0.6)
rref vref_src vref 10k
iib vin ibias pwl(0 5u 20u 5u 30u 0 {30u+toff} 0 {40u+toff} 5u)
rib vin ibias 20Meg

* code 2, bulk path on, sink off
rt0 trim0 0 1k
rt1 trim1 vin 1k
rbo bulk_off 0 1k
rs0 sink0 0 1k
rs1 sink1 0 1k
rs2 sink2 0 1k
xdut vin 0 vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood ferrule
cout vout esr_node 1u
resr esr_node 0 0.1
rl vout 0 {rload}

* 260 us after the return, so the recovery has settled and its final level can be read
.tran 20n {300u+toff} 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.bulk) v(pgood) i(vin)
run
let ireverse = i(vin)
wrdata powercycle.dat v(vin) v(vout) v(xdut.bulk) v(pgood) ireverse
.endc
.end
