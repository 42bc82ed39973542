* ferrule as a linear toy: amplifier on fb, output follower, divider, well
.subckt ferrule vin vss vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood
X1 ea_out fb vss vss toy_nfet m=1
X2 ea_out fb vss vss toy_nfet
X3 xea_ref vref vss vss toy_nfet m=2
rea vin ea_out 100k
cea ea_out vss 1.59155n
rref vin xea_ref 100k
epass xpass_out vss ea_out vss 1
rpass xpass_out vout 1
rtop vout fb 10k
rbottom fb vss 10k
rwell vin bulk 1k
rleak bulk vss 1Meg
rbias ibias vss 100k
rpgood pgood vss 1Meg
.ends ferrule

* a transconductance of 0.5 mS with 1 pF on its gate
.subckt toy_nfet d g s b
gm d s g s 0.5m
cgs g s 1p
.ends toy_nfet
