ferrule gate driver into the pass array
* vout held at 1.5 V, ctrl found for 10 mA and for 0.1 mA
.param vdd=1.8

vin vin 0 dc {vdd}
vout vout 0 dc 1.5
vctrl ctrl 0 dc 0.7
vbulk bulk_src 0 dc 0
ebulk bulk 0 vin 0 1
xdriver vin 0 ctrl gate ferrule_driver
xpass vin gate vout bulk 0 ferrule_pass

.control
set num_threads=1
dc vctrl 0.3 1.2 1m
meas dc ctrl_10ma find v(ctrl) when i(vout)=10m
meas dc ctrl_100ua find v(ctrl) when i(vout)=100u
set ctrl_10ma = "$&ctrl_10ma"
set ctrl_100ua = "$&ctrl_100ua"
alter vctrl dc = $ctrl_10ma
op
let idrive_ua = -i(vin)*1e6 - i(vout)*1e6
echo "driver_10ma_ua = $&idrive_ua"
let ratio = i(vout)/(-i(vin) - i(vout))
echo "mirror_ratio = $&ratio"
alter vctrl ac = 1
ac lin 1 200k 200k
let g_ms = abs(i(vout))*1e3
echo "g_10ma_ms = $&g_ms"
alter vctrl ac = 0
alter vctrl dc = $ctrl_100ua
op
let idrive_ua = -i(vin)*1e6 - i(vout)*1e6
echo "driver_100ua_ua = $&idrive_ua"
.endc
.end
