ferrule whole circuit with the test-mode decoder
.include cells/ferrule.spice
.include benches/testmode_cosim.spice
.include benches/system_stimulus.spice
.param vdd=1.8

* supply ramps in 10 us and carries 20 mV peak to peak at 200 kHz throughout
vramp vin_dc 0 pwl(0 0 10u {vdd})
vripple vin vin_dc sin(0 10m 200k)
vref vref_src 0 pwl(0 0 10u 0.6)
rref vref_src vref 10k
iib vin ibias pwl(0 0 10u 5u)
rib vin ibias 20Meg

* code 2, tied to the supply like a static pin
rt0 trim0 0 1k
rt1 trim1 vin 1k

xtm vin 0 rst_n test_clk test_data test_load bulk_off sink0 sink1 sink2 testmode_cosim out_high={vdd}
xdut vin 0 vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood ferrule
cpgood pgood 0 20f

* external load behind its own capacitor, 150 Ohm then 1.5 kOhm
cout vout esr_node 1u
resr esr_node 0 0.1
bload vout 0 i = v(vout)*v(load_ctl)/150

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(pgood) v(bulk_off) v(sink0) v(sink1) v(sink2) v(ibias) v(xdut.bulk) i(vramp) v(xdut.xlimit.detect)
tran 50n 620u 0 100n
let forward = vecmax(v(vin) - v(xdut.bulk))
echo "forward_bias_v = $&forward"
meas tran pgood_ramp max v(pgood) from=0 to=8u
echo "pgood_ramp_v = $&pgood_ramp"

* the current limit acts during the start-up ramp only, never at the sink steps
let clamp_vsg = v(vin) - v(xdut.xlimit.detect)
meas tran limit_clamp_vsg_v max clamp_vsg from=90u to=620u
let nbias = v(ibias)
let isupply = -i(vramp)
wrdata system.dat v(vout) v(pgood) v(bulk_off) v(sink0) v(sink1) v(sink2) v(vin) nbias isupply
.endc
.end
