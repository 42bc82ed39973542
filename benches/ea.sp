ferrule error amplifier in the regulator
.include cells/ferrule.spice
* tail headroom at the operating point, 10 mA out
.param vdd=1.75 iload=10m

vin vin 0 dc {vdd}
vref vref_src 0 0.6
rref vref_src vref 10k
iib vin ibias 5u
rib vin ibias 20Meg
vt0 trim0 0 0
vt1 trim1 0 0
vbo bulk_off 0 0
vs0 sink0 0 0
vs1 sink1 0 0
vs2 sink2 0 0
xdut vin 0 vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood ferrule
cout vout esr_node 1u
resr esr_node 0 0.1
iload vout 0 {iload}

* Probe copies of the amplifier's devices, each held at its original's terminal
* voltages, because the extracted amplifier keeps its nets' names but not its devices'.
etail_g tail_g 0 xdut.xea.pbias 0 1
etail_d tail_d 0 xdut.xea.tail 0 1
xprobe_tail tail_d tail_g vin vin sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
einp_g inp_g 0 vref 0 1
einp_d inp_d 0 xdut.xea.mirror 0 1
xprobe_inp inp_d inp_g tail_d tail_d sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
einn_g inn_g 0 xdut.fb 0 1
einn_d inn_d 0 xdut.ea_out 0 1
xprobe_inn inn_d inn_g tail_d tail_d sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
eload_g load_g 0 xdut.xea.mirror 0 1
xprobe_load inn_d load_g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58

.control
set num_threads=1
save all @m.xprobe_tail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xprobe_inp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_inn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xprobe_inn.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xprobe_inn.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xprobe_load.msky130_fd_pr__nfet_01v8[gds]
op
let tail_vsd = v(vin) - v(xdut.xea.tail)
let vdsat = abs(@m.xprobe_tail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_v = tail_vsd - vdsat
echo "tail_vsd_v = $&tail_vsd"
echo "tail_margin_v = $&tail_margin_v"

* input pair, the worse side
let margin_inp = v(xdut.xea.tail) - v(xdut.xea.mirror) - abs(@m.xprobe_inp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_inn = v(xdut.xea.tail) - v(xdut.ea_out) - abs(@m.xprobe_inn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin_v = min(margin_inp, margin_inn)
let ea_out_v = v(xdut.ea_out)
echo "pair_margin_v = $&pair_margin_v"
echo "ea_out_v = $&ea_out_v"

* current limit idle at full load: its clamp's VSG
let clamp_vsg = v(vin) - v(xdut.xlimit.detect)
echo "limit_clamp_vsg_v = $&clamp_vsg"

let offset_mv = (v(xdut.fb) - v(vref))*1e3
echo "fb_error_mv = $&offset_mv"

* low-frequency gain of the 5T from the output side's operating point
let gm_inn = @m.xprobe_inn.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_out = @m.xprobe_inn.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xprobe_load.msky130_fd_pr__nfet_01v8[gds]
let ea_gain = gm_inn/gds_out
echo "ea_gain = $&ea_gain"
let vout_dc = v(vout)
let beta = v(xdut.fb)/v(vout)
echo "vout_dc_v = $&vout_dc"
echo "divider_beta = $&beta"

* gain at 200 kHz in the loop, driven from vref
alter vref ac = 1
ac lin 1 200k 200k
let gain = v(xdut.ea_out)/(v(vref) - v(xdut.fb))
let gain_mag = mag(gain)
let gain_deg = 180/pi*cph(gain)
echo "ea_gain_200k = $&gain_mag"
echo "ea_deg_200k = $&gain_deg"
alter vref ac = 0

* output and input error with the supply driven, for the supply feedthrough
alter vin ac = 1
ac lin 1 200k 200k
let out_re = real(v(xdut.ea_out))
let out_im = imag(v(xdut.ea_out))
let err_re = real(v(vref) - v(xdut.fb))
let err_im = imag(v(vref) - v(xdut.fb))
echo "vin_out_re = $&out_re"
echo "vin_out_im = $&out_im"
echo "vin_err_re = $&err_re"
echo "vin_err_im = $&err_im"
.endc
.end
