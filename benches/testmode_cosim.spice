* Test-mode decoder in Icarus through d_cosim

* The image is built by `make testmode-cosim`. signoff replaces $ROOT with the
* project's root in every file that a deck includes. ngspice lowercases this
* path and opens it from its own working folder, so the root must have no
* capitals in its path. A deck run by hand sets testmode_vvp after the include.
* A missing image only gives a warning, and every output then stays at 0.
.param testmode_vvp="$ROOT/build/testmode/ferrule_testmode_cosim.vvp"

* Vector order, bit 3 first
*   input   rst_n test_clk test_data test_load
*   output  bulk_off sink2 sink1 sink0
* The deck sets out_high to the supply. Both bridges take their levels from
* it, so vin is not used inside.
.subckt testmode_cosim vin vss rst_n test_clk test_data test_load bulk_off sink0 sink1 sink2 out_high=1.8

* Input bridges
* in_low equals in_high so that no input passes through X, because Verilog
* takes both 0 to X and X to 1 as rising edges and would shift twice.
.model testmode_in adc_bridge in_low={out_high/2} in_high={out_high/2}
ainputs [%vd(rst_n vss) %vd(test_clk vss) %vd(test_data vss) %vd(test_load vss)]
+ [rst_n_d test_clk_d test_data_d test_load_d] testmode_in

* Decoder
.model testmode_decoder d_cosim simulation="ivlng" sim_args=[{testmode_vvp}]
adecoder [rst_n_d test_clk_d test_data_d test_load_d] [bulk_off_d sink2_d sink1_d sink0_d] testmode_decoder

* Output bridges and cell drive
.model testmode_out dac_bridge out_low=0 out_high={out_high} out_undef={out_high/2} t_rise=2n t_fall=2n
aoutputs [bulk_off_d sink2_d sink1_d sink0_d]
+ [%vd(bulk_off_drive vss) %vd(sink2_drive vss) %vd(sink1_drive vss) %vd(sink0_drive vss)] testmode_out
rbulk_off bulk_off_drive bulk_off 2k
rsink2 sink2_drive sink2 2k
rsink1 sink1_drive sink1 2k
rsink0 sink0_drive sink0 2k

.ends testmode_cosim
