* ferrule_limit: pass current limit

* A sense finger beside the array carries a hundredth of the pass current. Once
* its share passes the reference, the clamp lifts the pass gate toward vin.
.subckt ferrule_limit vin vss vout gate sense_gate bulk nbias

* sense, one pass finger sharing the array's gate and well
* Its gate has a pin of its own, tied to the gate at the top, so that a bench can
* break the limit's loop there.
xsense sense sense_gate vin bulk sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74

* sense drain held at vout
* The array's DIBL at L 0.15 doubles its current from 0.3 to 1.7 V of VSD, so
* the sense must see the array's VSD. xlevel sits one VSG below vout and xhold
* puts the sense drain one VSG above that. Their current densities match at
* 0.3 mA, near the limit.
* Both are lvt, because at VT 1 V the sense drain stayed above 1.2 V during
* start-up and the limit read half the pass current.
xlevel hold hold vout vout sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_bias hold nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold sense_out hold sense sense sky130_fd_pr__pfet_01v8_lvt L=0.5 W=120 nf=8 ad=17.4 as=17.4 pd=32 ps=32

* 55 : 1 mirror of the sense current against 5 uA, so the limit is near
* 100 x 55 x 5 uA at regulation
* Units of 4 / 1 um, because xcompare alone at 2 / 0.5 um moved the limit by 9%
* for one sigma of its threshold.
xsense_diode sense_out sense_out vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=55 m=55
xcompare detect sense_out vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference, a copy of nbias
xref_leg pref nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_diode pref pref vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref detect pref vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate floor
* With the amplifier at its low rail the driver still sinks 0.16 to 0.26 uA at
* 125 C. At sf the array mirrors that into more than the output draws, and with
* no load the output drifted up by 2.7 mV/ms at 1.95 V. A 1 uA pull-up from the
* reference takes that floor.
xfloor gate pref vin vin sky130_fd_pr__pfet_01v8 L=2 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clamp
* sized to outrun the driver, which sinks over 1 mA with the amplifier at its top rail
xclamp gate detect vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=1.16 ps=22.32
* holds detect at vin while the supply ramps
xhold_off detect vin sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* Miller compensation of the limit loop
* The pass gate pole sits near 35 MHz while limiting, because the replica then
* carries only about 0.1 mA. Without this cap the loop crossed at 50 to 65 MHz with
* 43 degrees of margin at sf, -40 C and 1.95 V. With it the loop crosses near
* 12 MHz, and a fast fall of the gate turns the clamp on at once.
xmiller detect gate sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends ferrule_limit
