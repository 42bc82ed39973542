ferrule output shorted through 0.5 Ohm
.include cells/ferrule.spice
.param vdd=1.8

* power-up into the short, supply, reference and bias ramped as in the start-up bench
vin vin 0 pwl(0 0 10u {vdd})
vref vref_src 0 pwl(0 0 10u 0.6)
rref vref_src vref 10k
iib vin ibias pwl(0 0 10u 5u)
rib vin ibias 20Meg
rt0 trim0 0 1k
rt1 trim1 vin 1k
rbo bulk_off 0 1k
rs0 sink0 0 1k
rs1 sink1 0 1k
rs2 sink2 0 1k
xdut vin 0 vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood ferrule
cout vout esr_node 1u
resr esr_node 0 0.1
vshort vout short_node 0
rshort short_node 0 0.5

.control
set num_threads=1
save v(vin) v(vout) v(xdut.bulk) i(vshort) i(vin)
tran 50n 150u 0 200n uic
meas tran ishort avg i(vshort) from=120u to=150u
meas tran ishort_pp pp i(vshort) from=120u to=150u
meas tran isupply avg i(vin) from=120u to=150u
let short_ma = ishort*1e3
let ripple_ma = ishort_pp*1e3
let supply_ma = -isupply*1e3
let forward = vecmax(v(vin) - v(xdut.bulk))
echo "short_ma = $&short_ma"
echo "short_ripple_ma = $&ripple_ma"
echo "supply_ma = $&supply_ma"
echo "forward_bias_v = $&forward"
.endc
.end
