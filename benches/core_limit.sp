ferrule current limit alone, on a gate driven through the driver's output resistance
* One finger with the array's bias reads the pass current. The gate source falls
* until the clamp has taken 0.5 mA from it, which is where the driver's pull is met.
.param vdd=1.8

vin vin 0 dc {vdd}
vb bulk 0 dc {vdd-0.075}
vo vout 0 dc 1.5
iib vin nbias 5u
rib vin nbias 20Meg
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vg pull 0 dc 1.2
rg pull gate 2k
xlimit vin 0 vout gate gate bulk nbias ferrule_limit
vf fdrain 0 dc 1.5
xfinger fdrain gate vin bulk sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74

.control
set num_threads=1
dc vg 1.2 -0.5 -2m
let clamp_ma = (v(gate) - v(pull))/2k*1e3
let array_ma = 100*i(vf)*1e3
let limit_found = -1
meas dc limit_found find array_ma when clamp_ma=0.5
if limit_found < 0
  echo "clamp never took 0.5 mA"
  quit 1
end
echo "limit_ma = $&limit_found"
.endc
.end
