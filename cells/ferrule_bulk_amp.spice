* ferrule bulk amplifier
* The well moves as vin + k vin. M1 senses vin through cc and takes its
* signal current out of node z, so the mirror into the well sinks less
* as vin rises and the well rises by 20 rb / rs1 times the signal.
.subckt ferrule_bulk_amp vin vss bulk trim0 trim1 bulk_off nbias

* trim decode, static pins
* L 0.35 keeps the logic leakage small at ff and 125 C
* segment c of rs1 shorted for code >= 1, b for code >= 2, a for code 3
xt0n t0n trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt0p t0n trim0 vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt1n t1n trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1p t1n trim1 vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbn short_b t1n vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbp short_b t1n vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* short_c = trim0 or trim1, nand of the inverted pins
xscna short_c t0n scx vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xscnb scx t1n vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xscpa short_c t0n vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xscpb short_c t1n vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* short_a = trim0 and trim1, nor of the inverted pins
xsana short_a t0n vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsanb short_a t1n vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsapa sax t0n vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsapb short_a t1n sax vin sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* bulk_off buffer
xbo1n offn bulk_off vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbo1p offn bulk_off vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbo2n off offn vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbo2p off offn vin vin sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pmos bias, 1.25 uA a unit
xpleg pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1 pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference for m1, 3 units
xpr1 g1b pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 g1b pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr3 g1b pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed of node z, 4 units, one more than m1 takes
xpz1 z pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpz2 z pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpz3 z pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpz4 z pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* m1 replica sets the dc of m1 through its own trimmed string
xm1b g1b g1b s1b vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=0.58 ps=10.58
xr1b_base s1b r1ba vss sky130_fd_pr__res_high_po W=1.41 L=152.83
xr1b_a r1ba r1bb vss sky130_fd_pr__res_high_po W=1.41 L=37.64
xr1b_b r1bb r1bc vss sky130_fd_pr__res_high_po W=1.41 L=47.01
xr1b_c r1bc vss vss sky130_fd_pr__res_high_po W=1.41 L=59.07
xsw1b_a r1ba short_a r1bb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1b_b r1bb short_b r1bc vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1b_c r1bc short_c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input coupling
* rbig with cc puts the high-pass corner near 10 kHz, 3 degrees of lead at 200 kHz
xrbig g1b g1 vss sky130_fd_pr__res_high_po W=0.35 L=3230
xcc g1 vin sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* m1, rs1 is 36, 44, 56 or 69 kOhm, so k = 20 f rb / rs1 steps by 1.25
* f is what m1's own 1 / gm leaves, about 0.6, and the bulk bench reads k 0.49 to 0.82
xm1 z g1 s1 vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=0.58 ps=10.58
xr1_base s1 r1a vss sky130_fd_pr__res_high_po W=1.41 L=152.83
xr1_a r1a r1b vss sky130_fd_pr__res_high_po W=1.41 L=37.64
xr1_b r1b r1c vss sky130_fd_pr__res_high_po W=1.41 L=47.01
xr1_c r1c vss vss sky130_fd_pr__res_high_po W=1.41 L=59.07
xsw1_a r1a short_a r1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1_b r1b short_b r1c vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1_c r1c short_c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degenerated mirror z to well, 1 : 20, 1.25 uA in and 25 uA out
* 375 mV across rz keeps z high enough for m1 at code 0
xnz z z sz vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrz sz vss vss sky130_fd_pr__res_high_po W=0.35 L=322.1
xm4_1 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_2 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_3 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_4 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_5 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_6 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_7 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_8 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_9 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_10 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_11 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_12 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_13 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_14 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_15 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_16 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_17 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_18 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_19 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_20 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr4 s4 vss vss sky130_fd_pr__res_high_po W=5.73 L=263.2

* well load, 2.6 kOhm so it stays under 3 kOhm at the high resistor corner
* 25 uA across it gives the 65 mV offset
xrb vin bulk vss sky130_fd_pr__res_high_po W=1.41 L=10.07

* bulk off: mirror held off, well tied to vin
xzoff z off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie bulk offn vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.16

* estimated wire loads
cwire_bulk bulk vss 50f
cwire_z z vss 10f
.ends ferrule_bulk_amp
