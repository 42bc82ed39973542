Reverse blocking
================

ferrule shares its input with digital logic on an automotive supply, which dips during
cranking and collapses at every power-down. Once vin falls below vout the driver pulls the
gate to 0 V and the pass array conducts backwards. The output capacitor then empties into
vin at up to 116 mA, and the array's drains forward-bias the pass well by 0.28 to 0.71 V,
so each p+ drain is the emitter of a vertical PNP into the substrate beside the logic. This
note is the plan of the block that stops it, ferrule_reverse, as it went to review, with the
review's fixes folded in. The findings themselves are in the design review, under "Protection
on a shared supply", and the note "Reverse blocking at power-up and at the end of a
power-down" has the attempts behind the start-up fixes.

What it does
------------

A comparator watches vout against vin. While vout is above vin by a few tens of millivolts
it asserts ``reverse``, and then:

- the pass gate is cut off from the driver and pulled to vout, so the array is off from
  both ends,
- the pass well is cut off from the bulk amplifier and pulled to vout, so neither the
  drains nor the sources are forward-biased,
- pgood is pulled low.

With vin back above vout the comparator releases, the gate and the well go back to the
driver and the bulk amplifier, and the loop recovers from dropout as it does at start-up.

Why the gate and the well must be cut off, not only pulled up
-------------------------------------------------------------

The gate node carries p+ drains in wells at vin: the driver's replica cascode and the
current limit's clamp and floor. The well node carries the bulk amplifier's tie switch,
whose drain sits in a well at vin, and its 2.4 kOhm load to vin. With vin at 0 and the gate
or the well pulled to vout, those junctions and the limit's clamp (its gate held near vin)
would conduct from vout into vin, the very path being blocked. So the top splits both
nodes:

.. list-table::
   :header-rows: 1

   * - Net
     - Driven by
     - Carries
   * - drive
     - the driver's output, the limit's clamp and floor
     - the driver side of the gate switch
   * - gate
     - the gate switch
     - the pass array's gates, the limit's sense finger
   * - well_drive
     - the bulk amplifier's output
     - the bulk side of the well switch
   * - bulk
     - the well switch
     - the pass well, the minimum load's finger and the limit's sense finger

The limit keeps its loop: its sense finger sits on the gate side and its clamp on the drive
side, with the switch between them. The driver's replica still mirrors the array, since no
dc current flows through the switch.

Devices
-------

Every device of the block sits in a well at ``vmax``, the higher of vin and vout, except the
comparator's two sensing devices and the pgood gating, which sit in wells at their own sources.

Supply selector. Two lvt pfets join vin and vout to vmax. The vin switch is on while
``reverse`` is low and the vout switch while it is high, and an 8 by 8 um nfet's gate holds
vmax through the changeover.

Comparator. A diode-connected lvt pfet with its source at vin and a pfet of the same size with
its source at vout share a gate, and each carries a current sink. The vout side carries two
sink units against the vin side's one, so it trips once vout is above vin by the offset that
the ratio sets. The sinks are mirrored from a long pfet biased off vmax, so the block needs
neither vin nor the bias pin to hold. While ``reverse`` is high a second pfet, lvt and gated by
``reverse_b``, biases them from vin as well, because vmax then comes from vout and may be far
under a returning vin (the note "Reverse blocking at vin's return"). While ``reverse`` is high one unit of the vout side's sink is
switched off, so the comparator releases once vin is back above vout. Two lvt inverters on
vmax square the output into ``reverse`` and ``reverse_b``. The block's own bench puts the trip
at 37.7 to 55.3 mV and the release at vin 2.1 to 15.3 mV above vout over the three corners.

Gate switch. A transmission gate of lvt devices (nfet 20 um, pfet 40 um) joins drive to gate,
closed while ``reverse`` is low. Regular devices would leave a band near 0.9 V, where the gate
sits at 10 mA, in which neither side conducts well at ss and -40 C. A pfet from vout pulls the
gate up while ``reverse`` is high.

Well switch. An 80 um lvt pfet joins well_drive to bulk, closed while ``reverse`` is low,
about 70 Ohm at ss and 125 C in series with the bulk amplifier's 2.4 kOhm. A 4 um lvt nfet
beside it helps at power-up. A pfet from vout pulls the well up while ``reverse`` is high.

Power-up and power-down. A long lvt nfet gated by vin holds ``reverse`` low while the logic
has too little supply to decide, so both switches close as vin rises. Three keepers, lvt pfets
from vout gated by vin itself, hold ``reverse``, the gate and the well at vout at the end of a
power-down, once vmax is too low for the logic.

Power good. The comparator's output, ``pgood_in``, reaches the pin through a nor of its
complement, ``reverse`` and ``low``, where ``low`` is a detector on vmax that is high while vin
is under about one nfet threshold. The nor's pull-downs driven by ``reverse`` and ``low`` need
only vmax, so pgood is held low with vin at 0 as long as the output holds charge.

In regulation the block draws about 2 uA from vin and vout, and loads the gate and the well
with the switches' junctions and 70 to 100 Ohm in series, against picofarads.

Cases
-----

Every case runs on the extracted blocks with 10 mA or 1 mA, 1 uF with 100 mOhm ESR and code
2, at tt, ss_cold and ff_hot and in the crossings.

.. list-table::
   :header-rows: 1

   * - Case
     - What happens
   * - Brown-out, 1.8 to 1.2 V in 2 us, 100 us there, back in 2 us, 10 mA
     - reverse trips about 1 us into the fall. The load drains the output at 10 mV/us, so
       within about 30 us vout falls to vin, the comparator releases and the loop holds vout
       in dropout. On recovery vout follows vin up to regulation
   * - The same at 1 mA
     - The output falls only 0.1 V in 100 us, so reverse holds through the dip and releases
       as vin passes vout on the way up
   * - Power-down to 0 V in 10 us or 100 us, 1 mA and 10 mA
     - reverse trips near 1.5 V and holds while the load drains the output. vmax follows vout
   * - Power-down to 0 V, then vin, vref and the bias back in 10 us with vout near 0.4 V
       (10 mA with 200 us off, 1 mA with 2 ms off)
     - reverse holds through the off time. As vin returns, the bias from vin wakes the
       comparator, which lets go with vin at 0.55 to 0.8 V, and the output starts as at start-up
   * - Start-up, no load to 10 mA
     - vout starts at 0 and stays below vin, so the comparator never trips
   * - Short, limit and bulk off
     - unchanged, since the switches are closed

Rows of our own, each at three corners and in the crossings:

- drain-to-well and source-to-well forward bias of the pass array under 0.25 V,
- reverse current into vin at most 1 mA averaged from 10 us after vout passes vin, its peak
  printed,
- after the brown-out, overshoot under 5%, back within 2% in 250 us, peak supply current at
  most 80 mA,
- pgood low within 10 us of the dip and high again after it, and held low whenever vin is
  below the comparator's working range.

The metal's rating
------------------

The limit lets 36 to 62 mA through a 0.5 Ohm short over the crossings, and a sustained short
is allowed, while the pass array's 4 um met3 buses are rated at 27 mA from the technology
LEF's average density at Tj 90 C. The range reaches 125 C, where the LEF gives no figure. We
scale the LEF's density to 125 C by Black's equation (current exponent 2, activation energy
0.7 eV for aluminium), which divides it by 2.67. A foldback cannot help enough, because 10 mA
at 125 C alone already takes 4 um of met3, and the short current must stay at 20 mA or more.
So the pass array's buses, columns and straps and the hard macro's supply straps are sized for
66 mA, the highest short current of the crossings (62.3 mA) with some margin, and the layout
scripts compute the ratings from the drawn widths and cut counts and assert them.

Coupling into the quiet nets
----------------------------

5 fF from vin to fb costs 1.8 dB of rejection at tt. A command bench reads the whole
macro's extraction and prints the capacitance from vin, gate, drive and bulk into fb, vref
and ea_out, each held under 2 fF.
