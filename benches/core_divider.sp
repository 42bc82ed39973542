ferrule feedback divider alone, into the two input gates it drives
.param vdd=1.8

vo vout 0 dc 1.5
xdivider vout 0 pg_tap fb ferrule_divider

* the error amplifier's and the comparator's input devices, wells at their tails
vwell well 0 dc {vdd-0.8}
xea_in well fb well well sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
xpg_in well pg_tap well well sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=3.48 pd=0.58 ps=8.87

.control
set num_threads=1
op
let fb_ratio = v(fb)/v(vout)
let pg_ratio = v(pg_tap)/v(vout)
let kohm = v(vout)/(-i(vo))/1e3
echo "fb_ratio = $&fb_ratio"
echo "pg_ratio = $&pg_ratio"
echo "total_kohm = $&kohm"
.endc
.end
