ferrule test sink step
.include cells/ferrule.spice
.param vdd=1.8

vin vin 0 dc {vdd}
vref vref_src 0 0.6
rref vref_src vref 10k
iib vin ibias 5u
rib vin ibias 20Meg

* code 2, bulk path on
rt0 trim0 0 1k
rt1 trim1 vin 1k
rbo bulk_off 0 1k

* sink code 0 to 7 at 50 us and back at 150 us, 2 ns edges
vcode code 0 pwl(0 0 50u 0 50.002u {vdd} 150u {vdd} 150.002u 0)
rs0 code sink0 1k
rs1 code sink1 1k
rs2 code sink2 1k
xdut vin 0 vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood ferrule
cout vout esr_node 1u
resr esr_node 0 0.1

* external load
iload vout 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code) v(vin) v(vout) v(xdut.bulk)
* no uic, so vout starts settled at the operating point
tran 10n 250u 0 50n
let step = v(code)
wrdata sink_step.dat step v(vin) v(vout) v(xdut.bulk)
.endc
.end
