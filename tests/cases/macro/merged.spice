* ferrule_ea_dummy, a cell beside the macro whose gate net is also called fb
.subckt ferrule_ea_dummy out fb tail
X2 out fb tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.65 as=1.65 pd=10.33 ps=10.33 w=10 l=2 mult=2 m=2
.ends ferrule_ea_dummy

* ferrule, extracted flat
.subckt ferrule vin vss vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood
X0 xea_mirror xea_mirror xea_mirror xea_tail sky130_fd_pr__pfet_01v8_lvt ad=2.375 as=6.4 pd=15.475 ps=41.28 w=10 l=2 mult=2 m=2
X2 ea_out fb xea_tail xea_tail sky130_fd_pr__pfet_01v8_lvt ad=1.65 as=1.65 pd=10.33 ps=10.33 w=10 l=2 mult=2 m=2
X5 xea_mirror vref xea_tail xea_tail sky130_fd_pr__pfet_01v8_lvt ad=1.65 as=1.65 pd=10.33 ps=10.33 w=10 l=2 mult=2 m=2
X7 fb ea_out fb vss sky130_fd_pr__nfet_01v8 ad=0.62 as=0.62 pd=4.62 ps=4.62 w=2 l=2 mult=1 m=1
X9 fb xdivider_n1 vss sky130_fd_pr__res_high_po_0p69 l=2.07
X10 xdivider_n1 fb vss sky130_fd_pr__res_high_po_0p69 l=2.07
Cw0 fb xea_tail 2.55127e-15
Cw1 fb vss 7.5894e-16
.ends ferrule
