ferrule output with no load and with 10 uA
.include cells/ferrule.spice
.param vdd=1.8 iload=0

vin vin 0 dc {vdd}
vref vref_src 0 0.6
rref vref_src vref 10k
iib vin ibias 5u
rib vin ibias 20Meg
* code 2
vt0 trim0 0 0
vt1 trim1 0 {vdd}
vbo bulk_off 0 0
vs0 sink0 0 0
vs1 sink1 0 0
vs2 sink2 0 0
xdut vin 0 vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood ferrule
cout vout esr_node 1u
resr esr_node 0 0.1
iload vout 0 {iload}

* The operating point of a node that only leakage holds says nothing, so the
* output starts at 1.5 V and must hold there through 3 ms of transient.
.ic v(vout)=1.5 v(esr_node)=0

.control
set num_threads=1
save v(vin) v(vout) v(xdut.bulk) v(pgood) i(vin)
tran 2u 3m
meas tran vout_v avg v(vout) from=2.9m to=3m
meas tran vout_2ms avg v(vout) from=1.9m to=2m
meas tran iq avg i(vin) from=2.5m to=3m
meas tran pgood_low min v(pgood) from=1m to=3m
let drift_mv = (vout_v - vout_2ms)*1e3
let supply_ua = -iq*1e6
let forward = vecmax(v(vin) - v(xdut.bulk))
let pgood_v = pgood_low/v(vin)[0]
echo "vout_v = $&vout_v"
echo "drift_mv = $&drift_mv"
echo "supply_ua = $&supply_ua"
echo "pgood_low_frac = $&pgood_v"
echo "forward_bias_v = $&forward"
.endc
.end
