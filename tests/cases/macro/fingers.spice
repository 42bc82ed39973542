* ferrule, extracted flat, with continuation lines
.subckt ferrule vin vss vout vref ibias trim0 trim1 bulk_off
+ sink0 sink1 sink2 pgood
X2 ea_out fb xea_tail xea_tail sky130_fd_pr__pfet_01v8_lvt ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=2
X18 ea_out
* the second finger of the pair
+ fb xea_tail xea_tail sky130_fd_pr__pfet_01v8_lvt
+ ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=2 m=1
X5 xea_mirror vref xea_tail xea_tail
+ sky130_fd_pr__pfet_01v8_lvt ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=2 m=2
Cw0 fb
+ vss 7.5894e-16
.ends ferrule
.subckt ferrule_spare a fb b
X1 a fb b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ferrule_spare
