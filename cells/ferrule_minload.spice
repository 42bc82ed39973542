* ferrule_minload: leakage-tracking minimum load

* The pass array leaks more than the divider draws at ff and 125 C, so the loop
* lost the output at no load. This block sinks a multiple of one pass finger's
* off current from vout. It costs picoamperes cold and tracks the array hot.
.subckt ferrule_minload vin vss vout bulk

* one pass finger, gate at vin, in the pass well
xleak leak_drain vin vin bulk sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74
* The cascode's gate at vout holds the finger's drain near vout, so its VSD is
* the array's. With the drain at a diode instead, DIBL raised the leakage ten
* times at ff and 125 C. A third of a finger's width keeps both near VSG 0.
xcascode mirror_in vout leak_drain bulk sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=0.58 ps=10.58

* 1 : 150 into vout
* 1.5 times the array's 100 fingers, because the cascode leaves the finger up to
* 80 mV less VSD than the array and the mirror runs in weak inversion
xdiode mirror_in mirror_in vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink vout mirror_in vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=150 m=150
.ends ferrule_minload
