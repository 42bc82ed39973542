* ferrule_sink: 3-bit test load, 1.25 mA per LSB

* One LSB segment. The mirror is the sink diode's finger repeated with m on the
* kit device, because nf changes the model's width terms and moved the ratio
* by 7 to 25 % over the corners.
.subckt ferrule_sink_unit drain gate vss switch
* The switch works as a cascode when on and holds the mirror drain at 0.7 to 1.0 V.
Xswitch drain switch mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* 100 fingers of the diode finger, 12.5 uA each
Xmirror mid gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=100 m=100
.ends ferrule_sink_unit

.subckt ferrule_sink vout vss sink0 sink1 sink2 nbias vin

* input buffers
* Logic runs at L 0.35 and 0.5. At L 0.15 it leaked 2 uA from vin at ff and 125 C.
Xin0n bit0_b sink0 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin0p bit0_b sink0 vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xin1n bit1_b sink1 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin1p bit1_b sink1 vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xin2n bit2_b sink2 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin2p bit2_b sink2 vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch drivers
* sized for bit2, four 40 um switch gates, edges under 2 ns
Xdrv0n bit0 bit0_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrv0p bit0 bit0_b vin vin sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrv1n bit1 bit1_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrv1p bit1 bit1_b vin vin sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrv2n bit2 bit2_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrv2p bit2 bit2_b vin vin sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* leg enable, OR of the bits
Xor0n enable bit0_b or1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xor1n or1 bit1_b or2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xor2n or2 bit2_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xor0p enable bit0_b vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xor1p enable bit1_b vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xor2p enable bit2_b vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenbn enable_b enable vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenbp enable_b enable vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias leg, 10 uA copied from nbias
* two copies of the nbias diode, so exactly 10 uA without a width correction
Xcopy1 copy nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcopy2 copy nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The leg is gated in the copy's drain, so the copy stays inverted when off.
* Only turning the leg on or off moves nbias (about 50 mV for under 10 ns on a
* bare diode). Steps between nonzero codes do not reach it.
Xleg pleg enable copy vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.5 uA per unit, VSG 1.3 V at ss and -40 C leaves 0.45 V for the copy
Xpdiode1 pleg pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpdiode2 pleg pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpdiode3 pleg pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpdiode4 pleg pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the mirror off while the code is 0
Xpleg_off pleg enable vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 10 to 50 mirror, 50 uA into the sink diode
Xpmirror1 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror2 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror3 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror4 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror5 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror6 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror7 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror8 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror9 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror10 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror11 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror12 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror13 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror14 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror15 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror16 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror17 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror18 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror19 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmirror20 gate pleg vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink diode, four fingers of the segment mirror at 12.5 uA each
* One finger alone spread code 7 from 7.3 to 9.6 mA over 30 samples.
Xdiode1 gate gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdiode2 gate gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdiode3 gate gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdiode4 gate gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xgate_off gate enable_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* segments, 1, 2 and 4 units
Xunit0 vout gate vss bit0 ferrule_sink_unit
Xunit1a vout gate vss bit1 ferrule_sink_unit
Xunit1b vout gate vss bit1 ferrule_sink_unit
Xunit2a vout gate vss bit2 ferrule_sink_unit
Xunit2b vout gate vss bit2 ferrule_sink_unit
Xunit2c vout gate vss bit2 ferrule_sink_unit
Xunit2d vout gate vss bit2 ferrule_sink_unit

.ends ferrule_sink
