ferrule gate driver alone, against one finger of the pass array
* The finger has the array's bias: drain at the 1.5 V output, well 75 mV below vin.
.param vdd=1.8

vin vin 0 dc {vdd}
vc ctrl 0 dc 0.6
xdriver vin 0 ctrl gate ferrule_driver
vb bulk 0 dc {vdd-0.075}
vo vout 0 dc 1.5
xfinger vout gate vin bulk sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74

.control
set num_threads=1
dc vc 0.2 1.2 1m
let ifinger = abs(i(vo))
* a failed meas keeps the old value, so start from an impossible one
let ctrl_100ua = -1
meas dc ctrl_100ua find v(ctrl) when ifinger=100u
if ctrl_100ua < 0
  echo "ctrl search failed"
  quit 1
end
alter vc dc = $&ctrl_100ua
op
let idrive_ua = (-i(vin) - abs(i(vo)))*1e6
let ratio = abs(i(vo))*1e6/idrive_ua
echo "driver_ua = $&idrive_ua"
echo "finger_over_driver = $&ratio"
.endc
.end
