ferrule_sink testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ferrule_sink.spice

.param vdd=1.8

* supplies
Vvin vin 0 {vdd}
Vleg vin vin_sink 0
Vout vout 0 1.5

* shared bias, as built in the error amplifier
Ibias vin nbias 5u
Rbias vin nbias 20Meg
Xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code 0 to 7, 5 us each, then back to 0
Vcode0 c0 0 pwl(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0 15u 0 15.002u {vdd} 20u {vdd} 20.002u 0 25u 0 25.002u {vdd} 30u {vdd} 30.002u 0 35u 0 35.002u {vdd} 40u {vdd} 40.002u 0)
Vcode1 c1 0 pwl(0 0 10u 0 10.002u {vdd} 20u {vdd} 20.002u 0 30u 0 30.002u {vdd} 40u {vdd} 40.002u 0)
Vcode2 c2 0 pwl(0 0 20u 0 20.002u {vdd} 40u {vdd} 40.002u 0)

* decoder drive
Rcode0 c0 sink0 1k
Rcode1 c1 sink1 1k
Rcode2 c2 sink2 1k

Xdut vout 0 sink0 sink1 sink2 nbias vin_sink ferrule_sink

.control
set num_threads=1
save i(Vout) i(Vleg) v(nbias)

tran 5n 55u

* currents at the end of each code
meas tran i0_start avg i(Vout) from=4u to=5u
meas tran nbias_op avg v(nbias) from=4u to=5u
meas tran i1 avg i(Vout) from=9u to=10u
meas tran i2 avg i(Vout) from=14u to=15u
meas tran i3 avg i(Vout) from=19u to=20u
meas tran i4 avg i(Vout) from=24u to=25u
meas tran i5 avg i(Vout) from=29u to=30u
meas tran i6 avg i(Vout) from=34u to=35u
meas tran i7 avg i(Vout) from=39u to=40u
meas tran i0_end avg i(Vout) from=54u to=55u
meas tran leg7 avg i(Vleg) from=39u to=40u
meas tran leg0_end avg i(Vleg) from=54u to=55u
meas tran nbias_max max v(nbias) from=5u to=55u
meas tran nbias_min min v(nbias) from=5u to=55u

let sink_code1_ma = -i1*1e3
let sink_code2_ma = -i2*1e3
let sink_code3_ma = -i3*1e3
let sink_code4_ma = -i4*1e3
let sink_code5_ma = -i5*1e3
let sink_code6_ma = -i6*1e3
let sink_code7_ma = -i7*1e3

* The leakage is taken twice, before any code and after code 7, and the
* larger one is reported, because a gate left charged shows only in the second.
let leak_start_ua = -i0_start*1e6
let leak_end_ua = -i0_end*1e6
let leak_code0_ua = leak_start_ua
if leak_end_ua > leak_code0_ua
  let leak_code0_ua = leak_end_ua
end

let bias_leg_ua = leg7*1e6
let bias_leg_off_ua = leg0_end*1e6
let nbias_kick_mv = (nbias_max - nbias_op)*1e3
if (nbias_op - nbias_min)*1e3 > nbias_kick_mv
  let nbias_kick_mv = (nbias_op - nbias_min)*1e3
end

print sink_code1_ma
print sink_code2_ma
print sink_code3_ma
print sink_code4_ma
print sink_code5_ma
print sink_code6_ma
print sink_code7_ma
print leak_code0_ua
print bias_leg_ua
print bias_leg_off_ua
print nbias_kick_mv
.endc

.end
