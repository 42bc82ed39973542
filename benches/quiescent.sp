ferrule quiescent current
.include cells/ferrule.spice
.param vdd=1.8

vin vin 0 dc {vdd}
vref vref_src 0 0.6
rref vref_src vref 10k
iib vin ibias 5u
rib vin ibias 20Meg
vt0 trim0 0 0
vt1 trim1 0 0
vbo bulk_off 0 0
vs0 sink0 0 0
vs1 sink1 0 0
vs2 sink2 0 0
xdut vin 0 vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood ferrule
cout vout esr_node 1u
resr esr_node 0 0.1

.control
set num_threads=1
save v(vin) v(vout) v(xdut.bulk) i(vin)
tran 0.5u 200u
meas tran iq avg i(vin) from=150u to=200u
let iq_ua = -iq*1e6
let forward = vecmax(v(vin) - v(xdut.bulk))
echo "iq_ua = $&iq_ua"
echo "forward_bias_v = $&forward"
.endc
.end
