ferrule line transient
.include cells/ferrule.spice
.param vdd=1.95 iload=10m

* supply 1.95 to 1.75 V and back, 1 us edges, through 50 mOhm of source
vsrc vsrc 0 pwl(0 1.95 20u 1.95 21u 1.75 120u 1.75 121u 1.95 220u 1.95)
rsrc vsrc vin 0.05
vref vref_src 0 0.6
rref vref_src vref 10k
iib vin ibias 5u
rib vin ibias 20Meg

* static pins tied to the moving supply or to ground through 1k
rt0 trim0 0 1k
rt0h trim0 vin 1e12
rt1 trim1 0 1k
rt1h trim1 vin 1e12
rbo bulk_off 0 1k
rs0 sink0 0 1k
rs1 sink1 0 1k
rs2 sink2 0 1k
xdut vin 0 vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood ferrule
cout vout esr_node 1u
resr esr_node 0 0.1
iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.bulk)

* four codes at full and light load
set codes = ( k0 k1 k2 k3 )
set low0 = ( 1k 1e12 1k 1e12 )
set high0 = ( 1e12 1k 1e12 1k )
set low1 = ( 1k 1k 1e12 1e12 )
set high1 = ( 1e12 1e12 1k 1k )
set loads = ( 10m 100u )
set names = ( full light )
foreach n 1 2 3 4
  alter rt0 = $low0[$n]
  alter rt0h = $high0[$n]
  alter rt1 = $low1[$n]
  alter rt1h = $high1[$n]
  foreach m 1 2
    alter iload dc = $loads[$m]
    tran 20n 220u
    wrdata line_$codes[$n]_$names[$m].dat v(vin) v(vout) v(xdut.bulk)
  end
end
.endc
.end
