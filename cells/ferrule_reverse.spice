* ferrule_reverse: reverse blocking of the pass array

* Once vout rises above vin, the gate and the pass well are cut off from the driver and
* the bulk amplifier and pulled to vout, and pgood is pulled low. The block runs off vmax,
* the higher of vin and vout, so it holds with vin at 0.
.subckt ferrule_reverse vin vss vout drive gate well_drive bulk pgood_in pgood

* supply selector
* lvt, so that vmax follows vin from about 0.5 V at power-up. The vout switch is 1 um long,
* because at 0 V of VSG it leaks from vin into vout, which with no load at fs and 125 C
* is more than the loop can take back.
xselect_in vmax reverse vin vmax sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_out vmax reverse_b vout vmax sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreservoir vss vmax vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias off vmax, under 1 uA a branch at 1.8 V
xbias nbias vss vmax vmax sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While reversed, vmax comes from vout, and when vin returns over a partly discharged output
* it is a junction drop under vin, too low for the bias above. This one runs from vin then,
* so the sinks pull detect down and the block lets go. Off in regulation, so the trip keeps
* its bias.
xbias_vin nbias reverse_b vin vmax sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator
* Each sense device sits in a well at its own source. The vout side carries two
* sink units against the vin side's one, so it trips with vout 37 to 56 mV above
* vin over the corners, the pair being in moderate inversion. One unit is switched
* off while reverse is high, so it releases once vin is 2 to 16 mV above vout.
* The pair is lvt, because with vin near 1 V at -40 C a regular vin side leaves its
* sink in triode, and with the sinks also biased from vin while reversed the block
* would then let go and trip again as the supply falls.
xsense_in sense sense vin vin sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_out detect sense vout vout sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_in sense nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_out detect nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_hys hys nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_hys detect reverse_b hys vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output, squared on vmax
xsquare_n detect_b detect vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsquare_p detect_b detect vmax vmax sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreverse_n reverse detect_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreverse_p reverse detect_b vmax vmax sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds reverse low at power-up, before the logic has the supply to decide
* Weak enough that the logic still wins with vin near 1 V as vin falls under vout at sf and
* -40 C. At L 4 it held reverse at 0.3 V there while vmax sagged.
xreverse_hold reverse vin vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreverse_b_n reverse_b reverse vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreverse_b_p reverse_b reverse vmax vmax sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate switch and pull-up
* lvt on both sides, because with the gate near 0.9 V at 10 mA neither regular device has
* much overdrive at ss and -40 C
xgate_n drive reverse_b gate vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.16
xgate_p drive reverse gate vmax sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=2.32 ps=14.5
xgate_up gate reverse_b vout vmax sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* well switch and pull-up
* The pfet passes the well in regulation. Its 80 um keep it near 70 Ohm at ss and 125 C,
* in series with the bulk amplifier's 2.4 kOhm. The nfet beside it helps at power-up,
* while vin is still near the pfet's threshold and the source junctions charge the well.
xwell bulk reverse well_drive vmax sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=4.64 ps=17.24
xwell_n well_drive reverse_b bulk vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwell_up bulk reverse_b vout vmax sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* keepers
* Gated by vin itself, so they hold the reverse state once vmax is too low for the logic
* at the end of a power-down. The well's is small and long, since in regulation it leaks
* from the well into vout.
xreverse_keep reverse vin vout vmax sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_keep gate vin vout vmax sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwell_keep bulk vin vout vmax sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low supply detector, high while vin is under about one threshold
xlow_sense low vin vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_load1 low vss low_mid vmax sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_load2 low_mid vss vmax vmax sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pgood, the comparator's decision unless reversed or under-supplied
xpgood_b_n pgood_b pgood_in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgood_b_p pgood_b pgood_in vin vin sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgood_p1 stack1 pgood_b vin vin sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpgood_p2 stack2 reverse stack1 vin sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpgood_p3 pgood low stack2 vin sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpgood_n1 pgood pgood_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgood_n2 pgood reverse vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgood_n3 pgood low vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ferrule_reverse
