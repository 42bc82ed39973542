ferrule bulk amplifier alone, into a stand-in for the pass well
* The well load is kit MIM, 2.3 pF to vin and 2.5 pF to quiet nodes, as the
* core_pass bench reads the extracted pass array at 10 mA and tt.
.param vdd=1.8
.param cwell_vin_side=33.6
.param cwell_quiet_side=35.4

vin vin 0 dc {vdd} ac 1
iib vin ibias 5u
vt0 trim0 0 0
vt1 trim1 0 0
vbo bulk_off 0 0
xbulk vin 0 bulk trim0 trim1 bulk_off ibias ferrule_bulk_amp
xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwell_vin bulk vin sky130_fd_pr__cap_mim_m3_1 W={cwell_vin_side} L={cwell_vin_side}
xwell_quiet bulk 0 sky130_fd_pr__cap_mim_m3_1 W={cwell_quiet_side} L={cwell_quiet_side}
iprobe 0 bulk dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vin)
set supply = "$&supply"
let iamp_ua = -i(vin)*1e6 - 5
echo "iamp_ua = $&iamp_ua"
let offset_mv = (v(vin) - v(bulk))*1e3
echo "offset_mv = $&offset_mv"

* complex gain (vbulk - vin) / vin of each code at 200 kHz
set codes = ( 0 1 2 3 )
set bit0 = ( 0 1 0 1 )
set bit1 = ( 0 0 1 1 )
foreach n 1 2 3 4
  alter vt0 dc = $bit0[$n]*$supply
  alter vt1 dc = $bit1[$n]*$supply
  ac lin 1 200k 200k
  let k = (v(bulk) - v(vin))/v(vin)
  let k_mag = mag(k)
  let k_deg = 180/pi*cph(k)
  echo "k_code$codes[$n] = $&k_mag"
  echo "k_phase_deg = $&k_deg"
end

* output impedance at 200 kHz, supply quiet
alter vin ac = 0
alter iprobe ac = 1
ac lin 1 200k 200k
let rout_kohm = mag(v(bulk))*1e-3
echo "rout_kohm = $&rout_kohm"
.endc
.end
