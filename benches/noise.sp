ferrule output noise
.include cells/ferrule.spice
.param vdd=1.8 iload=10m

* The reference, the bias source, the load and the output capacitor are the
* system's, so the bench holds them noiseless. Every noise source left is the macro's.
vin vin 0 dc {vdd} ac 1
vref vref_src 0 0.6
rref vref_src vref 10k noisy=0
iib vin ibias 5u
rib vin ibias 20Meg noisy=0
vt0 trim0 0 0
vt1 trim1 0 0
vbo bulk_off 0 0
vs0 sink0 0 0
vs1 sink1 0 0
vs2 sink2 0 0
xdut vin 0 vout vref ibias trim0 trim1 bulk_off sink0 sink1 sink2 pgood ferrule
cout vout esr 1u
resr esr 0 0.01 noisy=0
iload vout 0 {iload}

* One divider unit and an ideal 10 kOhm, each fed 1 A of ac. A resistor's thermal
* noise over its resistance is 4kT for both, if the kit's poly makes noise at all.
xunit unit 0 0 sky130_fd_pr__res_high_po W=0.69 L=2.07
iunit 0 unit dc 0 ac 1
rideal ideal 0 10k
iideal 0 ideal dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU gives wrong noise, so the sparse solver runs the whole deck. Each noise
* analysis starts from no plots, so its spectrum is noise1 and its integral noise2.
option sparse
op
let supply = v(vin)
set supply = "$&supply"

* four bulk codes, then the bulk path off, each at both ESR ends for the code choice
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
    ac dec 20 100k 400k
    wrdata psr_$cases[$n]_$esrs[$m].dat v(vout)
  end
  alter resr = 0.01
  destroy all
  op
  noise v(vout) vin dec 25 10 1Meg
  setplot noise1
  wrdata noise_$cases[$n].dat onoise_spectrum
  setplot noise2
  let total = onoise_total
  echo "ngspice_total_$cases[$n]_10_1meg_v = $&total"

  * ngspice's own integral over the band, which the measurement checks its own against
  destroy all
  noise v(vout) vin dec 25 10 100k
  setplot noise2
  let total = onoise_total
  echo "ngspice_band_$cases[$n]_v = $&total"
end

op
ac lin 1 1k 1k
let ohms = mag(v(unit))
set unit_ohm = "$&ohms"
let ohms = mag(v(ideal))
set ideal_ohm = "$&ohms"
destroy all
noise v(unit) iunit lin 1 1k 1k
let density = onoise_spectrum
set unit_density = "$&density"
destroy all
noise v(ideal) iideal lin 1 1k 1k
let density = onoise_spectrum
set ideal_density = "$&density"
let ratio = ($unit_density^2 / $unit_ohm) / ($ideal_density^2 / $ideal_ohm)
echo "unit_ohm = $unit_ohm"
echo "poly_noise_ratio = $&ratio"
.endc
.end
