ferrule load step
.include cells/ferrule.spice
.param vdd=1.8

vin vin 0 dc {vdd}
vref vref_src 0 0.6
rref vref_src vref 10k
iib vin ibias 5u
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

* 0.1 to 10 mA at 50 us and back at 150 us, 1 us edges
iload vout 0 pwl(0 0.1m 50u 0.1m 51u 10m 150u 10m 151u 0.1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.bulk) @iload[current]
* no uic, so vout starts settled at the operating point
tran 10n 400u 0 50n
let step = @iload[current]
wrdata load_step.dat step v(vin) v(vout) v(xdut.bulk)
.endc
.end
