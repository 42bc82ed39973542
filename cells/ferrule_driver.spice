* ferrule gate driver
.subckt ferrule_driver vin vss ctrl gate

* common source, about 85 uA at 10 mA out
* lvt, so the amplifier's output sits near 0.6 V at ff and 125 C and the input pair
* keeps its headroom. W 12 sets G near 100 mS.
xdrive gate ctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* replica, one pass finger in its own n-well at vin
xreplica replica_drain gate vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74
* The cascode holds the replica's VSD at 0.2 to 0.3 V, close to the pass device's.
* Without it the replica sat at the full VSG and DIBL cut the mirror ratio to 27
* at ff and -40 C. It shares the replica's well.
xcascode gate gate replica_drain vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=4 ad=8.7 as=13.05 pd=1.16 ps=31.74
.ends ferrule_driver
