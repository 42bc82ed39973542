* ferrule macro around the behavioural model, pin for pin with cells/ferrule.spice
* The model card ferrule_fit comes from the fit. ibias, the sink pins and pgood are
* not modelled: ibias sees a stand-in for the bias diode and pgood a resistor.
.subckt ferrule vin vss vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood
nmodel vin vss vout vref bulk trim0 trim1 bulk_off ferrule_fit
rbias ibias vss 120k
rpgood pgood vss 1Meg
.ends ferrule
