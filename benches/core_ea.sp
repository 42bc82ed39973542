ferrule error amplifier alone, into the driver's input device
* A 1 GOhm and 1 F close the loop at dc only, so the output sits at vref and the
* ac sweep sees the open-loop gain from inp.
.param vdd=1.8

vin vin 0 dc {vdd}
iib vin nbias 5u
rib vin nbias 20Meg
vp inp 0 dc 0.6 ac 1
xea vin 0 inp inn out nbias ferrule_ea
rfb out inn 1G
cfb inn 0 1

* next stage, the driver's common source with its drain near the pass gate
vgate gate 0 dc 0.9
xdrive gate out 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

.control
set num_threads=1
op
let iea_ua = -i(vin)*1e6 - 5
echo "iea_ua = $&iea_ua"
ac lin 1 10 10
let gain_db = vdb(out)
echo "gain_db = $&gain_db"
.endc
.end
