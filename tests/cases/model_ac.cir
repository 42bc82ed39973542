* behavioural model at code 2, vout held and the supply driven: pass current at 200 kHz
.model ferrule_fit ferrule_model vin_op=1.8 vout_op=1.5 ea_op=0.65 well_offset=0.064 beta=0.4
+ a_ea=80 tau_ea=150n h_ea=0.01 tau_h=5n a_drv=0.99 tau_drv=4n gm=0.11 c_gd=0.7p
+ g_leak=0.017 c_leak=0.2p gmbs=0.026 c_bulk=0.1p gds=0.016 c_drain=1p
+ k0=0.47 k1=0.62 k2=0.78 k3=1.0 tau_k0=1n tau_k1=2n tau_k2=30n tau_k3=4n
vin vin 0 dc 1.8 ac 1
vout vout 0 dc 1.5
vref vref 0 dc 0.6
vt0 trim0 0 dc 0
vt1 trim1 0 dc 1.8
vbo bulk_off 0 dc 0
nmodel vin 0 vout vref bulk trim0 trim1 bulk_off ferrule_fit

.control
pre_osdi ferrule.osdi
set num_threads=1
op
let vout_dc = v(vout)
let well_dc = v(bulk)
echo "well_dc_v = $&well_dc"
ac lin 1 200k 200k
let i_re = real(i(vout))
let i_im = imag(i(vout))
let well_re = real(v(bulk))
let well_im = imag(v(bulk))
echo "i_re = $&i_re"
echo "i_im = $&i_im"
echo "well_re = $&well_re"
echo "well_im = $&well_im"
.endc
.end
