ferrule start-up
.include cells/ferrule.spice
.param vdd=1.8 rload=150

* supply, reference and bias ramp together from zero in 10 us
vin vin 0 pwl(0 0 10u {vdd})
vref vref_src 0 pwl(0 0 10u 0.6)
rref vref_src vref 10k
iib vin ibias pwl(0 0 10u 5u)
rib vin ibias 20Meg

* code 2, tied to the ramping supply like a static pin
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.bulk) i(vin)
tran 50n 400u 0 200n uic
let forward = vecmax(v(vin) - v(xdut.bulk))
echo "forward_bias_v = $&forward"
let peak_ma = -vecmin(i(vin))*1e3
echo "peak_supply_ma = $&peak_ma"
let isupply = -i(vin)
wrdata startup.dat v(vout) isupply
.endc
.end
