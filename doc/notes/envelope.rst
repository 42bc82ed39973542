Minimum load and current limit
==============================

The rows of the specification hold the regulator at 10 mA and, for stability, at 0.1 mA.
The datasheet promises more: an output held from no load to 10 mA over the whole supply
and temperature range, a pin that survives a short to ground, and a start-up that does not
pull a large current from the input it shares with digital logic. Two blocks are added for
this, ferrule_minload and ferrule_limit, both schematic netlists beside the other undrawn
blocks. This note is the plan that went to review, with the figures that the first cut gave
on scratch decks of the extracted core (pass array and bulk amplifier drawn).

No load
-------

With no external load the divider draws 12 uA. The pass array's off current (gate at vin,
well 63 mV below vin, drain at 1.5 V) is 28.7 uA at ff, 1.95 V and 125 C and 6.4 uA at tt
and 125 C. Once it passes what the output draws, the error amplifier runs to its lower
rail (0.09 to 0.15 V), the driver's floor current still holds the gate 20 to 30 mV below
vin, and the output drifts up: 1.545 V after 1 ms at ff_hot, rising.

ferrule_minload is one pass finger with its gate at vin, its source at vin and its body in
the pass well, so it leaks a hundredth of the array at any temperature. A cascode with its
gate at vout holds the finger's drain near vout, because at L 0.15 um the leakage rises ten
times between 0.45 V and 1.5 V of VSD. An NMOS mirror of 1 : 150 takes the copy out of
vout. The ratio is 1.5 times the finger count, to cover the pass current at the driver's
floor (about 1.5 times the off current at 125 C).

Cold the block costs picoamperes. At ff_hot it sinks about 43 uA, which raises the supply
current there to about 117 uA. The quiescent row stays at the typical corner, where the
block adds nothing.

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
the array's VSD. The sense current goes into a 50 : 1 lvt NMOS mirror whose output is
compared with a 5 uA copy of nbias. Above that (a sense current of 0.25 mA, near 25 mA of
output) the comparison node falls and a PMOS clamp from vin lifts the pass gate. With the
output shorted the level shift bottoms out and the sense drain sits near 0.7 V, so the
sense reads low and the short current is 1.4 to 2 times the limit at regulation.

Scratch runs of the first cut (start-up with 150 Ohm and a short through 0.5 Ohm at 300 us):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pass current at 1.3 V out during start-up
     - Short-circuit current
     - Peak supply current during start-up
   * - tt, 1.8 V, 27 C
     - 31.5 mA
     - 52 mA
     - 48 mA
   * - ss, 1.75 V, -40 C
     - 34.2 mA
     - 55 mA
     - 53 mA
   * - ss, 1.75 V, 125 C
     - 29.8 mA
     - 42 mA
     - 40 mA
   * - ff, 1.95 V, 125 C
     - 28.2 mA
     - 47 mA
     - 42 mA
   * - ff, 1.95 V, -40 C
     - 33.2 mA
     - 66 mA
     - 57 mA

These were taken with a 60 : 1 mirror, before it was set to 50 : 1, so the figures of the
cut are about a sixth lower. The limit loop has a pole at the comparison node and one at
the pass gate. A 0.2 pF MIM capacitor from the comparison node to vin holds the clamp off
during the supply ramp. With 1.8 pF there the loop reacted too slowly to the amplifier's
wake-up at 6 us of the ramp and the supply peak reached 77 mA at ff, 1.95 V, -40 C.

The limit acts on the gate node, which the main loop also drives. At 10 mA the sense
share is 2 uA against 5 uA, so the clamp stays off with a factor of 2.5 to spare, and the
sense finger only adds a hundredth to the gate and well capacitance. The sense current
(a hundredth of the output) flows from vin to ground, 0.1 mA at full load.

Rows
----

Our own rows, at tt, ss_cold and ff_hot, and in the crossing grid:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
   * - Output at no load and at 10 uA, settled from 1.5 V
     - noload
     - 1.455 to 1.545 V
   * - Short-circuit current, output through 0.5 Ohm
     - short
     - 20 to 80 mA
   * - Forward bias with the output shorted
     - short
     - at most 0.25 V
   * - Peak supply current during start-up, 150 Ohm and 15 kOhm
     - startup
     - at most 80 mA
   * - Supply current with no load, every corner
     - quiescent
     - at most 140 uA

Start-up keeps its rows (2% in 250 us, overshoot under 5%), and the loop bench keeps its
phase margin rows at every code, both with the new blocks in place.
