Reverse blocking at vin's return
================================

The first drawn ferrule_reverse held every brown-out and power-down, but it stayed reversed
when vin came back after a power-down that had left the output partly discharged. The case is
the power-down deck with vin, vref and the bias returning together in 10 us, at 10 mA with
200 us off. On the extracted blocks at tt the source-to-well forward bias peaked at 0.58 V,
with vin at 1.77 V, the well at 1.19 V and vout at 0.42 V, and the input drew 49 mA as the
output recovered. The schematic read 0.11 V. Any return with vout between about 0.1 and 0.7 V
failed, at 10 and 1 mA, on a 10 or a 100 us ramp, and on the whole macro's extraction.

Cause
-----

While vout is above vin, the supply selector feeds vmax from vout and turns its vin switch
off. When vin returned over a low vout, vmax followed vin only through that switch's source
junction, about 0.6 V behind. The comparator's sinks are mirrored from a long regular pfet
on vmax, so they were nearly off (nbias 0.22 to 0.28 V), and nothing pulled ``detect`` down.
On the extraction ``detect`` is coupled to ``sense`` by 4 fF and to vmax by 1 fF, so it rose
with them and kept ``reverse`` set until vin was near its final level. The gate and well
pull-ups meanwhile held both at vout, so the rising sources forward-biased the well and the
array conducted from a gate at vout, outside the current limit. On the schematic ``detect``
leaked down during the off time and the block let go at vin 0.73 V, which is why the
schematic passed.

Attempts
--------

Each was a scratch ``signoff sim`` run of the power-cycle deck on the extracted blocks, with
the devices added by hand to both the block's schematic and its merged extraction, over off
times of 30 us to 400 us at 10 mA (vout 1.15 to 0.1 V at the return).

.. list-table::
   :header-rows: 1

   * - Change
     - Source-to-well forward bias
   * - A vin switch for vmax gated by vout, 4 um lvt
     - 0.43 to 0.46 V at tt
   * - An inverter of vout on vin pulling ``detect`` down
     - 0.11 V at tt with 200 and 400 us off, 0.54 V with 100 us off (vout 0.72 V)
   * - The vin switch gated by vout, with the gate and well pull-ups on vmax
     - 0.16 to 0.21 V at tt, 0.23 to 0.39 V at ss_cold
   * - As above, with the bias pfet lvt
     - 0.27 V at ss_cold, and the comparator then let go during the power-down with vout at
       1.0 V and vin at 0
   * - The regular bias pfet fed from vin in place of vmax
     - 0.25 V at ss_cold with 50 us off
   * - A second bias pfet, lvt L 20 um, always on from vin
     - at most 0.15 V at the three corners, but the trip rose to 91 mV at ff_hot, over the
       80 mV row (78 mV with two in series)
   * - A second bias pfet, lvt L 8 um, from vin, gated by ``reverse_b``, drawn
     - at most 0.13 V at the three corners, but see below

The last passed every power cycle, kept the trip, and went to ``make crossings`` (commit
109b34a). There it broke the 100 us power-down at 10 mA at ff and sf, 1.95 V, -40 C, where
vin passes under vout near 1.0 V. The block tripped, the new pfet then biased the sinks from
vin, and the vin side's sink, whose regular sense device left it only 0.1 to 0.15 V, fell into
triode, so the sinks won and the block let go. It tripped and let go every few microseconds
until vin was near 0.7 V, with up to 0.29 V of drain-to-well bias, against 0.07 and 0.08 V
before, and pgood at up to 1.06 V. Three more tries followed, on the same scratch decks and on those
crossings.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - The pfet gated by vmax in place of ``reverse_b``, so that it conducts only while vmax
       trails vin
     - The crossings held, but at L 8 um it was too weak (0.30 V at tt, 0.43 V at ss_cold), and
       wide enough to work (3 by 0.5 um) it leaked at ff_hot with 0 V of VSG and moved the trip
       to 118 to 159 mV
   * - A stack of the two: the vmax-gated pfet, 3 by 0.5 um, over the ``reverse_b``-gated one
     - Trip kept and the crossings held, but with vout near 1 V at the return, vin must pass
       vmax by a threshold first, and the bias reached 0.27 to 0.30 V at ss_cold
   * - The pfet gated by ``reverse_b``, with the sense pair lvt
     - Trip 37.7 to 55.3 mV, crossings 0.054 and 0.057 V, power cycles at most 0.13 V

The last is the fix. The new pfet is off in regulation, so the trip keeps its bias. While
reversed it biases the sinks from vin as well, so the comparator decides as soon as vin is high
enough for its pair. The lvt pair keeps the vin side's sink out of triode with vin near 1 V at
-40 C, so the hold no longer gives way as vin falls. On its own bench the block trips with vout
37.7 to 55.3 mV above vin and lets go once vin is 2.1 to 15.3 mV above vout (the lvt pair's
output conductance puts the release late, which is the safe side). With vout near 0.4 V at the
return it lets go at vin 0.55 to 0.8 V, and with vout near 1 V once vin is 20 to 90 mV above
it on the 10 us ramp. With vin at 0 the pfet conducts a little from nbias into vin, which only
weakens the sinks while the block holds. Scratch runs on the drawn and extracted block, at the
three corners, with 30 us to 400 us off at 10 mA, 0.5 to 2 ms at 1 mA and 100 us return ramps,
read at most 0.13 V of source-to-well bias. ``make crossings`` on commit ccc0043 holds every
row of the brown-out, the power-down and the power cycle at all 47 crossings. The brown-out's
source-to-well bias there rose from 0.142 to 0.189 V (ff, 1.8 V, -40 C, 10 mA), at the release
in the dip, where the well passes back to the bulk amplifier.

The power-cycle bench (10 mA with 200 us off, 1 mA with 2 ms off) keeps the case as rows of
our own, and the planted fault reverse_release_bias_dropped removes the new pfet from the
schematic and the layout.

pgood on the return
-------------------

Once the block lets go early, pgood follows the power-good comparator, which decides against
vref. While vref ramps up with vin it sits below the tap of a partly charged output, so pgood
reads good for a few microseconds with vout far under its window (0.94 V at tt and 1.17 V at
ss_cold at 10 mA, ``make test`` on commit ccc0043). The hung block had held pgood low and hidden
it. The power-cycle bench prints the highest pgood after vin's return while vout is under 90% of
its level as pgood_early_v. No row judges it and this change does not mend it.
