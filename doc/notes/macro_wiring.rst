Wiring between the blocks
=========================

The hard macro places the nine drawn blocks unchanged in one cell and joins them with met4
columns and met5 trunks (layout/ferrule.py). signoff/macro.toml extracts that cell whole, so
its netlist holds the wiring between the blocks as well as the blocks themselves, and runs the
psr bench and a loop bench on it at tt, ss_cold and ff_hot. The same benches on the leaf
extractions joined by the schematic top (signoff/ferrule.toml) give the figures without that
wiring, and the difference is what the wiring costs.

Where the loop is broken
------------------------

benches/loop.sp breaks the loop between the divider's fb and the amplifier's inn port. Inside
a flat extraction there is no port to break at, so the macro's loop bench moves the gates of
the amplifier's inn pair from fb to a net of their own and injects between the two
(ferrule/macro.py). All of fb's wiring, the 1.76 fF from the amplifier's own inn line to its
output included, then sits on the divider's side of the break. That capacitor closes a path
from the amplifier's output back to fb inside the measured loop, while in loop.sp it is a
local loop around the amplifier, so the two benches differ by about 1.4 degrees on the same
netlist (86.84 against 85.43 degrees at tt, 100 mOhm, 10 mA, both in ``make test`` on commit
35964f2). Both readings are loop gains
of the same circuit. To compare like with like, signoff/ferrule.toml runs the gate break on
the leaf netlists too (bench loop_gates, row phase_margin_gates), breaking the amplifier's
inn gates inside its own netlist, and the macro's margin is compared with that.

First floorplan
---------------

In the first cut the driver sat beside the amplifier in the row of the pass array, and the
amplifier's output reached the driver's input over a 27 um met5 trunk. On the whole extraction
the phase margin at 10 mA fell by 0.8 to 1.9 degrees against the leaf blocks (1.85 degrees at
ss_cold with 100 mOhm), while the PSR moved by less than 0.2 dB. These figures and the met3
trial below come from ``signoff sim`` of the two loop benches on drawings that were not
committed. Summing the extracted
capacitance of each net showed the cause: ea_out carried 15.0 fF against 10.1 fF in the leaf
blocks, 4.5 fF of it to the substrate under the trunk. ea_out is the amplifier's high-impedance
output, whose pole sets the loop's phase at crossover, so about 0.3 degrees were lost for
every added femtofarad. fb gained 4.7 fF and the gate 35 fF, which cost little: the divider
drives fb from about 30 kOhm, which puts that pole near 1 GHz, and the gate already carries the
pass array's picofarads.

A 0.3 um met3 route in place of the trunk brought the loss down to 1.3 degrees. The drawing
now turns the driver over and places it directly above the amplifier, so that its input track
lies over the amplifier's output track, and ea_out is a 6 um met4 column across the gap
between them. It gains 0.7 fF, and the phase margin falls by at most 0.6 degrees (``make test`` on commit
35964f2, the table in the datasheet's section on the hard macro). fb now carries 14.3 fF
against 7.6 fF on the leaf blocks, over a longer trunk to the divider, still far from mattering
for the same reason.

Coupling into the quiet nets
----------------------------

fb, vref, pg_tap and ea_out run in the channel east of the amplifier and down beside the
divider, away from vin and vout. The whole extraction of commit 35964f2 gives 0.25 fF from vin
to fb, 0.35 fF
from vin to vref, 0.02 fF from vin to ea_out and 1.0 fF from the gate to ea_out, of which
0.88 fF lies inside the driver's own drawing. At the rejection's sensitivity (5 fF from vin to
fb costs about 1.8 dB at tt), 0.25 fF is worth about 0.1 dB.

ibias is the one quiet net that crosses the macro, since it biases five blocks from the bulk
amplifier at the top to the power-good comparator at the bottom. It carries 4.7 fF to vin,
4.8 fF to vout and 1.9 fF to the well, against the 20 kOhm or so of the bias diodes that hold
it, so the supply reaches it about 78 dB down at 200 kHz. The PSR and improvement rows of the
whole macro, within 0.22 dB of the leaf blocks', show that it costs nothing measurable.

Faults of the first drawing
---------------------------

Two faults were found before the macro's first clean run. The driver's vin column landed on a
via4 past the east end of the supply trunk, so the driver's well and its replica's source
were a net of their own, which LVS refused. The trunk now runs past the driver. The plate
over the pass array's source bus reached its met5 trunk only through the single via4 of the
bulk amplifier's vin column, which no check reads. The script now draws a field of via4
between plate and trunk and asserts that every supply cut field and strap carries the
highest short-circuit current of the crossings, 62 mA, at the kit's density.
