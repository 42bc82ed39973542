* ferrule error amplifier
.subckt ferrule_ea vin vss inp inn out nbias

* bias diode, ibias enters here
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos bias leg, 2.5 uA
xpleg pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, 4 x 2.5 uA
* W 8 keeps the Vdsat near 0.1 V, for 0.26 V of margin at ss, -40 C and 1.75 V
xtail1 tail pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, lvt in its own well at the tail so VSG fits at 1.75 V and -40 C
* L 2 for gain, since the drain conductance at L 1 held the gain near 30. W 20 keeps
* the gate area of the fb side near 0.3 pF, because the divider drives it from about
* 40 kOhm and a larger pair put a pole under 3 MHz.
* A well at vin would lift the tail by body effect, but the pair then turns supply
* ripple into output and the bulk path stopped cancelling (0.5 dB at tt).
xinp mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
xinn out inn tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
* The pair's well to the substrate has no device here, because Magic extracts
* it from the drawn well as a plain capacitance on tail.

* nmos mirror load
* L 4 for gain and matching. W 8 puts the mirror near the driver's gate level, so the
* systematic offset stays under 1 mV, and low enough for the pair at ff and 125 C.
* Each is drawn as two fingers of 4 um, W 8 in all as before, so that the pair of
* them is common-centroid.
xload1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58
xload2 out mirror vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58
.ends ferrule_ea
