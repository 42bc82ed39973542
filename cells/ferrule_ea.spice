* ferrule error amplifier
.subckt ferrule_ea vin vss inp inn out nbias

* bias diode, ibias enters here
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos bias leg, 2.5 uA
xpleg pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 4 x 2.5 uA
xtail1 tail pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, lvt in its own well at the tail so VSG fits at 1.75 V and -40 C
* 40 um each for offset, about 3 mV sigma at fb with the load
xinp mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.16
xinn out inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.16

* nmos mirror load in strong inversion, so its mismatch counts less at the input
* L 0.5 gave 7 mV sigma at fb
xload1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 out mirror vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwire_out out vss 20f
cwire_tail tail vss 10f
.ends ferrule_ea
