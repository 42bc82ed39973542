* ferrule_pgood: power-good comparator with hysteresis

.subckt ferrule_pgood vin vss inp inn nbias out

* bias, a quarter of nbias
* Four copies of the nbias diode in series give about 1.1 uA. A single narrow
* copy (W 1) moved from -26 to +3 % over the corners.
Xcopy1 pbias nbias copy1 vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcopy2 copy1 nbias copy2 vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcopy3 copy2 nbias copy3 vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcopy4 copy3 nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpbias pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* VSD stays above 0.4 V at ss, -40 C and 1.75 V with the lvt pair
Xtail tail pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt in its own well at the tail, VSG 0.7 V at ss and -40 C
* 16 um at L 2 for matching, W 4 at L 1 spread the trip by 30 mV over 30 samples
Xinp diode inp tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=3.48 pd=0.58 ps=8.87
Xinn first inn tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=3.48 pd=0.58 ps=8.87
* The pair's well to the substrate has no device here, because Magic extracts
* it from the drawn well as a plain capacitance on tail.

* mirror load, eight units a side
Xdiode1 diode diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode2 diode diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode3 diode diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode4 diode diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode5 diode diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode6 diode diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode7 diode diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode8 diode diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror1 first diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror2 first diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror3 first diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror4 first diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror5 first diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror6 first diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror7 first diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror8 first diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis
* One extra unit joins the diode side while the output is high and the mirror
* side while it is low, so the mirror ratio flips between 8/9 and 9/8.
* The step is a fixed current ratio, so at inp it scales with the pair's Id/gm,
* which is 14% lower at ss_cold and 16% higher at ff_hot than at tt (moderate
* inversion). Ten units gave 10.2 mV at ss_cold. Eight give 14.5 mV at tt and
* 12.4 to 16.7 mV at the extremes, 11.8 to 17.4 mV over 30 samples.
Xdiode_hys diode_hys diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_hys first_hys diode vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a unit carries about 60 nA, so the switches are minimum width
Xswitch_diode diode state diode_hys vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_mirror first state_b first_hys vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* 17 units wide, twice the diode side's 8.5 units on average, so at the trip it
* carries about its load current and the trip centre stays within 2 mV of inn
Xgain second first vss vss sky130_fd_pr__nfet_01v8 L=4 W=17 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xload second pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* While the supply ramps the bias legs carry almost nothing and second would
* lag vin below the inverter's threshold, so out pulsed high near 0.9 V.
* The cap makes second follow vin until the load takes over.
Xramp second vin sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* output inverters
* long first inverter, its input slews at about 1 uA
Xstate_n state second vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstate_p state second vin vin sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstate_b_n state_b state vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstate_b_p state_b state vin vin sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xout_n out state_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xout_p out state_b vin vin sky130_fd_pr__pfet_01v8 L=0.5 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends ferrule_pgood
