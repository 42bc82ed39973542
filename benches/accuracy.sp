ferrule output accuracy before trim
.include cells/ferrule.spice
.param vdd=1.75 iload=10m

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
iload vout 0 {iload}

.control
set num_threads=1
op
let vout_v = v(vout)
let forward = v(vin) - v(xdut.bulk)
echo "vout_v = $&vout_v"
echo "forward_bias_v = $&forward"

* dc line regulation over the supply range, same load and sample
alter vin dc = 1.75
op
let vout_low = v(vout)
set vout_low = "$&vout_low"
alter vin dc = 1.95
op
let line_mv = (v(vout) - $vout_low)*1e3
let line_mv_per_v = line_mv/0.2
echo "line_change_mv = $&line_mv"
echo "line_regulation_mv_per_v = $&line_mv_per_v"
.endc
.end
