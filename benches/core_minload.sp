ferrule minimum load alone, against the leakage of the pass array
* One off finger of the array, drain at the output and well 75 mV below vin,
* stands for the array's 100.
.param vdd=1.8
.option gmin=1e-18

vin vin 0 dc {vdd}
vb bulk 0 dc {vdd-0.075}
vo vout 0 dc 1.5
xminload vin 0 vout bulk ferrule_minload
vf fdrain 0 dc 1.5
xfinger fdrain vin vin bulk sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74

.control
set num_threads=1
op
let sink_na = -i(vo)*1e9
let finger_na = i(vf)*1e9
let ratio = sink_na/(100*finger_na)
echo "sink_na = $&sink_na"
echo "finger_na = $&finger_na"
echo "sink_over_array = $&ratio"
.endc
.end
