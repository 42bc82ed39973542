ferrule pass finger at 10 mA
* one finger of the array at a hundredth of 10 mA, drain at the 1.5 V output, well 75 mV below vin
.param vdd=1.8

vs vin 0 dc {vdd}
vd drain 0 dc 1.5
vg gate 0 dc 0.9
vb bulk 0 dc {vdd-0.075}
xfinger drain gate vin bulk sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74

.control
set num_threads=1
save all @m.xfinger.msky130_fd_pr__pfet_01v8[vdsat]
op
let supply = v(vin)
set supply = "$&supply"
dc vg 0 $supply 1m
meas dc vgate find v(gate) when i(vd)=100u
alter vg dc = $&vgate
op
let vsg = v(vin) - v(gate)
let vdsat = abs(@m.xfinger.msky130_fd_pr__pfet_01v8[vdsat])
let vsd_margin = v(vin) - v(drain) - vdsat
echo "vsg_v = $&vsg"
echo "vdsat_v = $&vdsat"
echo "vsd_margin_v = $&vsd_margin"

* small-signal currents by one ac source at a time
alter vg ac = 1
ac lin 1 200k 200k
let gm = abs(i(vd))
set gm = "$&gm"
alter vg ac = 0
alter vd ac = 1
ac lin 1 200k 200k
let gds = abs(i(vd))
set gds = "$&gds"
alter vd ac = 0
alter vb ac = 1
ac lin 1 200k 200k
let gmbs = abs(i(vd))
set gmbs = "$&gmbs"
let k_opt = $gds/$gmbs
let gm_ms = 100*$gm*1e3
let gds_ms = 100*$gds*1e3
let gmbs_ms = 100*$gmbs*1e3
echo "gm_array_ms = $&gm_ms"
echo "gds_array_ms = $&gds_ms"
echo "gmbs_array_ms = $&gmbs_ms"
let gm_gds = $gm/$gds
echo "gm_gds = $&gm_gds"
echo "k_opt = $&k_opt"
.endc
.end
