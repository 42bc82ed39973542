* ferrule bulk amplifier
* The well moves as vin + k vin. M1 senses vin through cc and takes its
* signal current out of node z, so the mirror into the well sinks less
* as vin rises and the well rises by k times the signal.
* M1's own 1 / gm adds to rs1. The bulk bench at tt fits k = 18 / (n + g)
* within 0.3% for n units of rs1, with g = 7.5, 8.2 and 9.3 units at -40,
* 27 and 125 C, so g is 45% of code 3's denominator. The closed loop's
* optimum falls with temperature too, by 15% over the range against 6 to
* 9% for the codes, so M1 is left undegenerated.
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
* pleg is half the width of the 5 uA bias diode, because a narrower leg
* lets the unit current rise by a fifth at ff and 125 C
xpleg pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1 pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference for m1, 2 units
xpr1 g1b pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 g1b pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed of node z, 3 units, one more than m1 takes
xpz1 z pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpz2 z pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpz3 z pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rs1, its replica and rb are units of res_high_po W 1.41 L 9.2, about 2.4 kOhm,
* so the code ratios rest on unit counts and M1's 1 / gm, not on the kit's width bias

* m1 replica sets the dc of m1 through its own trimmed string
xm1r g1b g1b s1r vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=0.58 ps=10.58
xr1r_1 s1r n1r_1 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_2 n1r_1 n1r_2 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_3 n1r_2 n1r_3 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_4 n1r_3 n1r_4 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_5 n1r_4 n1r_5 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_6 n1r_5 n1r_6 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_7 n1r_6 n1r_7 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_8 n1r_7 n1r_8 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_9 n1r_8 n1r_9 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_10 n1r_9 r1ra vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_11 r1ra n1r_11 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_12 n1r_11 n1r_12 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_13 n1r_12 n1r_13 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_14 n1r_13 n1r_14 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_15 n1r_14 r1rb vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_16 r1rb n1r_16 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_17 n1r_16 n1r_17 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_18 n1r_17 n1r_18 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_19 n1r_18 n1r_19 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_20 n1r_19 n1r_20 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_21 n1r_20 r1rc vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_22 r1rc n1r_22 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_23 n1r_22 n1r_23 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_24 n1r_23 n1r_24 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_25 n1r_24 n1r_25 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_26 n1r_25 n1r_26 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_27 n1r_26 n1r_27 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_28 n1r_27 n1r_28 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_29 n1r_28 n1r_29 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1r_30 n1r_29 vss vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xsw1r_a r1ra short_a r1rb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1r_b r1rb short_b r1rc vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1r_c r1rc short_c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input coupling
* rbig with cc puts the high-pass corner near 10 kHz, 3 degrees of lead at 200 kHz
xrbig g1b g1 vss sky130_fd_pr__res_high_po W=0.35 L=3230
xcc g1 vin sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* m1, rs1 is 10, 15, 21 or 30 units from code 3 down to code 0
xm1 z g1 s1 vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=0.58 ps=10.58
xr1_1 s1 n1_1 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_2 n1_1 n1_2 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_3 n1_2 n1_3 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_4 n1_3 n1_4 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_5 n1_4 n1_5 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_6 n1_5 n1_6 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_7 n1_6 n1_7 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_8 n1_7 n1_8 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_9 n1_8 n1_9 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_10 n1_9 r1a vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_11 r1a n1_11 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_12 n1_11 n1_12 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_13 n1_12 n1_13 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_14 n1_13 n1_14 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_15 n1_14 r1b vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_16 r1b n1_16 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_17 n1_16 n1_17 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_18 n1_17 n1_18 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_19 n1_18 n1_19 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_20 n1_19 n1_20 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_21 n1_20 r1c vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_22 r1c n1_22 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_23 n1_22 n1_23 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_24 n1_23 n1_24 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_25 n1_24 n1_25 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_26 n1_25 n1_26 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_27 n1_26 n1_27 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_28 n1_27 n1_28 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_29 n1_28 n1_29 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xr1_30 n1_29 vss vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xsw1_a r1a short_a r1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1_b r1b short_b r1c vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1_c r1c short_c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degenerated mirror z to well, 1 : 24, 1.25 uA in
* rz is 6 units of res_high_po W 0.69 L 104 in series and r4 is 4 in parallel
xnz z z sz vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrz_1 sz nz1 vss sky130_fd_pr__res_high_po W=0.69 L=104
xrz_2 nz1 nz2 vss sky130_fd_pr__res_high_po W=0.69 L=104
xrz_3 nz2 nz3 vss sky130_fd_pr__res_high_po W=0.69 L=104
xrz_4 nz3 nz4 vss sky130_fd_pr__res_high_po W=0.69 L=104
xrz_5 nz4 nz5 vss sky130_fd_pr__res_high_po W=0.69 L=104
xrz_6 nz5 vss vss sky130_fd_pr__res_high_po W=0.69 L=104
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
xm4_21 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_22 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_23 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4_24 bulk z s4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr4_1 s4 vss vss sky130_fd_pr__res_high_po W=0.69 L=104
xr4_2 s4 vss vss sky130_fd_pr__res_high_po W=0.69 L=104
xr4_3 s4 vss vss sky130_fd_pr__res_high_po W=0.69 L=104
xr4_4 s4 vss vss sky130_fd_pr__res_high_po W=0.69 L=104

* well load rb, two by two units, about 2.4 kOhm so that it stays under 3 kOhm
* at the high resistor corner and 125 C
xrb_1 vin nb1 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xrb_2 nb1 bulk vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xrb_3 vin nb2 vss sky130_fd_pr__res_high_po W=1.41 L=9.2
xrb_4 nb2 bulk vss sky130_fd_pr__res_high_po W=1.41 L=9.2

* bulk off: mirror held off, well tied to vin
xzoff z off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie bulk offn vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.16
.ends ferrule_bulk_amp
