ferrule pass array alone at 10 mA
* drain at the 1.5 V output, well 75 mV below vin, gate found for 10 mA
.param vdd=1.8

vs vin 0 dc {vdd}
vd vout 0 dc 1.5
vg gate 0 dc 0.9
vb bulk 0 dc {vdd-0.075}
xpass vin gate vout bulk 0 ferrule_pass

.control
set num_threads=1
op
let supply = v(vin)
set supply = "$&supply"
dc vg 0 $supply 1m
meas dc vgate find v(gate) when i(vd)=10m
alter vg dc = $&vgate
op
let vsg = v(vin) - v(gate)
echo "vsg_v = $&vsg"

* small-signal currents by one ac source at a time
alter vg ac = 1
ac lin 1 200k 200k
let gm_ms = abs(i(vd))*1e3
echo "gm_ms = $&gm_ms"
alter vg ac = 0
alter vd ac = 1
ac lin 1 200k 200k
let gds_ms = abs(i(vd))*1e3
echo "gds_ms = $&gds_ms"
alter vd ac = 0
alter vb ac = 1
ac lin 1 200k 200k
let gmbs_ms = abs(i(vd))*1e3
echo "gmbs_ms = $&gmbs_ms"

* everything the well drives, at 200 kHz
let well_pf = abs(imag(i(vb)))/(2*pi*200e3)*1e12
let well_vin_pf = abs(imag(i(vs)))/(2*pi*200e3)*1e12
echo "well_pf = $&well_pf"
echo "well_vin_pf = $&well_vin_pf"
.endc
.end
