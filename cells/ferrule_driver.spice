* ferrule gate driver
.subckt ferrule_driver vin vss ctrl gate

* common source, about 250 uA at 10 mA out
xdrive gate ctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.16

* replica, one pass finger in its own n-well at vin
xreplica gate gate vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74

* estimated wire loads
cwire_ctrl ctrl vss 20f
.ends ferrule_driver
