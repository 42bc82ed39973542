Phase lag of the drawn bulk amplifier
=====================================

The first drawn bulk amplifier missed the core's phase row at the slow corner. Into the
stand-in well load of the core_bulk bench, (vbulk - vin) / vin lagged by 3.28 degrees at
code 0 (core configuration, core_bulk bench, ss_cold, extracted), against 1.35 degrees for
the schematic amplifier in the same bench and a limit of 3 degrees.

The stand-in was not the cause, because the extracted pass array loads the well with
4.85 pF at every corner (core_pass bench), which the stand-in's 4.8 pF matches. The lag came
from the amplifier's own wiring at node z, the gate of the 1:24 mirror. z is fed by current
sources and sits at some 300 kOhm, so its capacitance puts a pole close enough to 200 kHz to
matter. We removed the extracted capacitors one at a time in that run and read the phase
again. At ss_cold each femtofarad at z costs about 0.03 degrees to ground and 0.04 degrees to
a net that carries vin. The first drawing gave z 48 fF, of which 13 fF to the substrate and
14 fF to the g1 and s1 tracks beside it, since z ran 64 um through the routing channel on a
high track. The bias net pbias is the second sensitive node. It must follow vin, because it
sets the current of the pz sources into z. In one intermediate drawing it ran beside s4 over
the trim logic, and 5 fF between the two cost 0.23 degrees.

The drawing now keeps these nets short and quiet:

- m1, zoff and the pbias leg sit between the mirror and the PMOS bias strip, whose z column
  comes first, so z spans 44 um instead of 64 um;
- z gets the channel track nearest the transistors, and every strip is raised to the top
  of its row, so the stubs up to the channel are short;
- rz and r4 lie above the mirror, which shortens sz and s4.

z is down to 20 fF, most of it the mirror's own gate poly, and pbias couples mainly to vin.
The worst phase is -2.26 degrees at ss_cold, -1.30 at tt and -0.36 at ff_hot (core
configuration, core_bulk bench, extracted). With the extracted pass array as the load
instead of the stand-in, it is -1.85 degrees at ss_cold (ferrule configuration, bulk bench,
extracted).
