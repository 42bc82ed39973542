ferrule_pgood testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ferrule_pgood.spice

.param vdd=1.8

* supply, ramped from zero so that the start-up state is exercised
Vvin vsup 0 pwl(0 0 10u {vdd})
Vmeas vsup vin_pg 0

* shared bias, as built in the error amplifier
Ibias vsup nbias 5u
Rbias vsup nbias 20Meg
Xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference
Vref ref 0 0.6
Rref ref inn 10k

* divider tap
* 37k is the divider's resistance seen at pg_tap. Power-up with inp high, a
* slow fall through the window and a slow rise back, 0.05 mV/us.
Vtap tap 0 pwl(0 0.63 100u 0.63 1300u 0.57 1400u 0.57 2600u 0.63 2700u 0.63)
Rtap tap inp 37k

Xdut vin_pg 0 inp inn nbias out ferrule_pgood
Cout out 0 50f

.control
set num_threads=1
save v(inp) v(out) v(vsup) i(Vmeas)

* window
tran 0.2u 2700u
let half = 0.5*v(vsup)[length(v(vsup))-1]
meas tran trip_fall_v find v(inp) when v(out)=$&half fall=1 td=100u
meas tran trip_rise_v find v(inp) when v(out)=$&half rise=1 td=1400u
meas tran out_up find v(out) at=95u
meas tran i_high avg i(Vmeas) from=50u to=100u
meas tran i_low avg i(Vmeas) from=1350u to=1400u

let hysteresis_mv = (trip_rise_v - trip_fall_v)*1e3
let iq_ua = i_high*1e6
if i_low > i_high
  let iq_ua = i_low*1e6
end
let powerup_errors = 0
if out_up < half
  let powerup_errors = 1
end
print trip_rise_v
print trip_fall_v
print hysteresis_mv
print iq_ua

* 20 mV overdrive steps, power-up with inp low
let start = trip_rise_v - 0.05
let over_rise = trip_rise_v + 0.02
let over_fall = trip_fall_v - 0.02
set errors_window = "$&powerup_errors"
alter @Vtap[pwl] = [ 0 $&start 100u $&start 100.01u $&over_rise 150u $&over_rise 150.01u $&over_fall 200u $&over_fall ]
tran 0.02u 200u
let half = 0.5*v(vsup)[length(v(vsup))-1]
meas tran out_down find v(out) at=95u
meas tran t_rise when v(out)=$&half rise=1 td=100u
meas tran t_fall when v(out)=$&half fall=1 td=150u

let delay_rise_us = (t_rise - 100u)*1e6
let delay_fall_us = (t_fall - 150u)*1e6
let delay_us = delay_rise_us
if delay_fall_us > delay_us
  let delay_us = delay_fall_us
end
let powerup_errors = $errors_window
if out_down > half
  let powerup_errors = powerup_errors + 1
end
print delay_us
print delay_rise_us
print delay_fall_us
print powerup_errors
.endc

.end
