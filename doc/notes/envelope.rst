Minimum load and current limit
==============================

The rows of the specification hold the regulator at 10 mA and, for stability, at 0.1 mA.
The datasheet promises more: an output held from no load to 10 mA over the whole supply
and temperature range, a pin that survives a short to ground, and a start-up that does not
pull a large current from the input it shares with digital logic. Two blocks were added for
this, ferrule_minload and ferrule_limit, both schematic netlists beside the other undrawn
blocks. This note is the plan as it went to review, with the review's fixes folded in. The
figures of the first cut came from scratch decks of the extracted core, and the final ones
from the benches named below.

No load
-------

With no external load the divider draws 12 uA. The pass array's off current (gate at vin,
well 63 mV below vin, drain at 1.5 V) is 28.7 uA at ff, 1.95 V and 125 C and 6.4 uA at tt
and 125 C. Once it passes what the output draws, the error amplifier runs to its lower
rail (0.09 to 0.15 V), the driver's floor current still holds the gate 20 to 30 mV below
vin, and the output drifts up: 1.545 V after 1 ms at ff_hot, still rising.

ferrule_minload is one pass finger with its gate at vin, its source at vin and its body in
the pass well, so it leaks a hundredth of the array at any temperature. A cascode with its
gate at vout holds the finger's drain near vout, because at L 0.15 um the leakage rises ten
times between 0.45 V and 1.5 V of VSD. An NMOS mirror of 1 : 150 takes the copy out of
vout. Cold the block costs picoamperes. At ff_hot it sinks about 40 uA.

The review found the second half of the problem. The driver's own floor current, with the
amplifier at its low rail, is mirrored by the replica into the array, and at sf and 125 C
that floor (0.16 to 0.26 uA, mirrored 145 to 233 times) is larger than the pfet leakage
that the minimum load copies. The first cut drifted up by 2.7 mV/ms at sf, 1.95 V, 125 C and
no load (noload bench, crossing sf_1v95_125). A pull-up of about 1 uA on the gate node,
from the limit's reference diode, now takes that floor, so the driver has to sink 1 uA
before the array turns on. The same crossing then holds 1.5107 V with no drift.

The no-load bench starts the output at 1.5 V with .ic and runs 3 ms. Its first version set the
initial condition on both plates of the output capacitor, so the capacitor started empty and
the run was a start-up in disguise. Only the output plate is set now.

Current limit
-------------

Unlimited, the output shorted through 0.5 Ohm sources 171 to 250 mA, and start-up into
150 Ohm draws 145 to 221 mA from vin.

The replica mirror makes the pass current a multiple of the driver's, so a ceiling on the
driver current was tried first on paper, from a sweep of the driver into the extracted
array. It cannot serve. The replica is cascoded to 0.2 to 0.3 V of VSD while the shorted
array sees 1.7 V, and the ratio of pass to driver current grows from 98 to 115 at 1.5 V out
to 360 (ss, -40 C) and 640 (ff, -40 C) at 0.1 V out. A ceiling of 175 uA, the least that
gives 20 mA at 1.5 V out at ss and -40 C, would let about 100 mA flow into the short at ff
and -40 C.

ferrule_limit therefore senses the pass current itself. A sense finger shares the array's
gate, source and well and carries a hundredth of its current. Its drain is held near vout
by an lvt level shift (a diode-connected device from vout at 2.5 uA, and a wide device of
the same current density at 0.3 mA in the sense path), so near regulation the sense sees
the array's VSD. The sense current goes into a 55 : 1 lvt NMOS mirror whose output is
compared with a 5 uA copy of nbias. Above that (a sense current of 0.275 mA, near 27 mA of
output) the comparison node falls and a PMOS clamp from vin lifts the pass gate. With the
output shorted the level shift bottoms out and the sense drain sits near 0.7 V, so the
sense reads low and the short current is 1.4 to 2 times the limit near regulation.

The sense finger's gate has a pin of its own, tied to the gate at the top, so that the
limit_loop bench can break the loop there by Middlebrook's double injection while the
output is shorted. A first break at the block's single gate pin read -68 dB at low
frequency, because the sense input and the clamp output sat on the same side of the break
and the pin looked like a diode to the injection. Breaking it near 1.1 V out on a resistive load is not useful, because the
array's and the sense finger's VSD then move with vout and form a second loop that does not
pass the break. The short bench's dc sweep shows the limit's current falling as vout rises
(about 46 mA at 0 V against 27 mA at 1.2 V at tt), so a resistive load meets it at a stable
point.

Attempts on the limit, from scratch start-up and short runs of the extracted core, and
from the limit_loop bench once it existed:

.. list-table::
   :header-rows: 1

   * - Change
     - What it gave
   * - first cut, sense drain level shift of pfet_01v8 (VT near 1 V)
     - the sense drain stayed above 1.2 V during start-up, the sense read half the pass
       current, and start-up drew 75 to 105 mA
   * - level shift of pfet_01v8_lvt, 60 : 1 mirror, 1.8 pF from the comparison node to vin
     - start-up peak 77 mA at ff, 1.95 V, -40 C, because the amplifier wakes at 6 us of the
       ramp and the slow node let the gate fall first
   * - the same capacitor at 0.45 and 0.2 pF
     - peaks of 58 and 57 mA. No ringing while shorted, but the review's loop break read
       43 degrees of margin at sf, -40 C, 1.95 V on the real circuit, with the crossing at
       50 to 65 MHz near the gate pole
   * - 0.2 pF to vin with 0.8 pF in place of it, and with 0.13 or 0.29 pF of Miller
       capacitance from the comparison node to the gate
     - 65 to 73, 73 to 80 and 80 to 84 degrees. The 0.29 pF Miller capacitor was kept
   * - units of the mirror and comparator from 2 / 0.5 um to 4 / 1 um, mirror 50 : 1 to
       55 : 1
     - the review's estimate of 9% of limit for one sigma of the comparator's threshold
       falls to about 4.4%, and the limit near regulation rises by a tenth to keep 20 mA
       at the low end after three sigma

The figure for the limit near regulation is the current that pulls the output down to
1.2 V, from a dc sweep of the load in the short bench. A first figure, the load at which the
output fell by 3%, read 20.0 mA at fs, 1.75 V and 125 C, where the array leaves saturation at
about 20 mA before the limit acts. At 1.2 V the array has 0.55 V of VSD at the lowest supply.

The limit acts on the gate node, which the main loop also drives. At 10 mA the sense share
is 2 uA against 5 uA, so the clamp stays off (its VSG is under 0.1 V, ea bench, which
reads it because the psr deck also runs on the model, which has no clamp), and the
sense finger adds a hundredth to the gate and well capacitance. The sense current, a
hundredth of the output, flows from vin to ground, 0.1 mA at full load.

Quiescent current
-----------------

The limit block draws 7.5 uA at every corner (its 5 uA reference and the level shift's
2.5 uA, which comes out of vout), plus the 1 uA pull-up through the driver. The quiescent
current at tt rose from 65.2 to about 73 uA, against the 140 uA row. The minimum load adds
nothing at tt and about 40 uA at ff_hot.

Rows
----

Our own rows, at tt, ss_cold and ff_hot, and in the crossing grid:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
   * - Output at no load and at 10 uA, 3 ms after starting at 1.5 V
     - noload
     - 1.455 to 1.545 V
   * - Drift of that output over its last millisecond
     - noload
     - within 1 mV
   * - Short-circuit current, output through 0.5 Ohm
     - short
     - 20 to 80 mA
   * - Current with the output pulled down to 1.2 V
     - short
     - at least 20 mA
   * - Phase margin of the limit's loop into the short, every code
     - limit_loop
     - at least 45 degrees
   * - Clamp VSG at 1.75 V and 10 mA
     - ea
     - at most 0.2 V
   * - Peak supply current during start-up, 150 Ohm and 15 kOhm
     - startup
     - at most 80 mA
   * - Forward bias in the no-load and short benches
     - noload, short
     - at most 0.25 V

The whole-circuit run adds the clamp's largest VSG after start-up, through every sink step
(at most 0.2 V), and the quiescent bench prints the supply current at every corner (at
most 140 uA, our own row beside the specification's at tt). Start-up keeps its rows (2% in
250 us, overshoot under 5%), and the loop bench keeps its phase margin rows at every code,
both with the new blocks in place.
