ferrule supply rejection
.include cells/ferrule.spice
.param vdd=1.8 iload=10m

vin vin 0 dc {vdd} ac 1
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
cout vout esr 1u
resr esr 0 0.01
iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vin)
set supply = "$&supply"

* four bulk codes, then the bulk path off
set cases = ( k0 k1 k2 k3 off )
set bit0 = ( 0 1 0 1 0 )
set bit1 = ( 0 0 1 1 0 )
set off = ( 0 0 0 0 1 )
set esrs = ( lo hi )
set ohms = ( 0.01 0.1 )
foreach n 1 2 3 4 5
  alter vt0 dc = $bit0[$n]*$supply
  alter vt1 dc = $bit1[$n]*$supply
  alter vbo dc = $off[$n]*$supply
  foreach m 1 2
    alter resr = $ohms[$m]
    op
    let forward = v(vin) - v(xdut.bulk)
    echo "forward_bias_v = $&forward"
    ac dec 20 1k 10Meg
    wrdata psr_$cases[$n]_$esrs[$m].dat v(vout)
  end
end
.endc
.end
