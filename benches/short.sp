ferrule output shorted through 0.5 Ohm
.include cells/ferrule.spice
.param vdd=1.8

* power-up into the short, supply, reference and bias ramped as in the start-up
* bench, and their dc values for the sweep of the limit
vin vin 0 dc {vdd} pwl(0 0 10u {vdd})
vref vref_src 0 dc 0.6 pwl(0 0 10u 0.6)
rref vref_src vref 10k
iib vin ibias dc 5u pwl(0 0 10u 5u)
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

* limit near regulation: the load that pulls the output down to 1.2 V, where the
* array is saturated at the lowest supply, so the figure is the limit's and not
* the dropout's
let limit_r = -1
dc rshort 60 30 -0.5
meas dc limit_r when v(vout)=1.2 fall=1
if limit_r < 0
  echo "the output does not reach 1.2 V between 60 and 30 Ohm, a limit outside 20 to 40 mA"
  quit 1
end
let limit_ma = 1.2/limit_r*1e3
echo "limit_ma = $&limit_ma"
.endc
.end
