Driver current and the replica's DIBL
=====================================

The driver is an NMOS common-source stage loaded by a diode-connected replica of one pass
finger, so the pass array mirrors the driver's current by the finger count. The first cut
tied the replica's drain straight to its gate. The replica then ran at the full VSG, 0.6 to
1.05 V, while the pass fingers see 0.25 V at 1.75 V, and the kit's DIBL at L 0.15 um made
the replica carry far more than a hundredth of the output.

The worst case was ff, -40 C and 1.75 V. The mirror ratio fell to 27 and the driver drew
365 uA at 10 mA out (driver bench, crossing ff_1v75_m40, pass well driven by the bulk
amplifier), against the 300 uA budget. The old bench held the well at vin through an ideal
source and read 399 uA there.

Fix
---

A pfet_01v8_lvt cascode of 60 / 0.5 um now sits between the replica's drain and the gate
node, with its own gate on the gate node. The difference between the two thresholds holds
the replica's VSD at 0.2 to 0.3 V, close to the pass device's, so the ratio is near the
finger count again and moves much less with the corner. The driver NMOS became lvt and
12 / 0.5 um at the same time (see the note on the amplifier's headroom), which keeps G near
100 mS.

The driver bench now drives the pass well as the regulator does, with the bulk amplifier
at code 0 and its nbias from the error amplifier's diode, and reads the driver's current
through a supply branch of its own.

Attempts on the cascode, from the driver bench at tt, ff and ss at -40 C and 125 C, 1.75 V:

.. list-table::
   :header-rows: 1

   * - Cascode
     - Replica VSD
     - Driver current at 10 mA
   * - none (first cut)
     - 0.58 to 1.06 V
     - 127 to 365 uA
   * - pfet_01v8, 60 / 0.5 um
     - 1 to 3 mV, the replica in triode
     - under 4 uA, no usable ratio
   * - pfet_01v8, 60 / 0.15 um
     - 0.10 to 0.15 V
     - 59 to 62 uA, the replica at the edge of saturation
   * - pfet_01v8_lvt, 30 / 0.5 um
     - 0.14 to 0.27 V
     - 69 to 91 uA
   * - pfet_01v8_lvt, 60 / 0.5 um (kept)
     - 0.20 to 0.31 V
     - 77 to 103 uA

Results
-------

Figures from the driver bench on the schematic (``signoff sim benches/crossings.toml driver``
over all 47 crossings, and ``signoff sim signoff/ferrule.toml driver`` at tt).

.. list-table::
   :header-rows: 1

   * - Figure (driver bench)
     - tt
     - ff_1v75_m40
   * - Driver current at 10 mA
     - 78.6 uA
     - 102.6 uA
   * - Mirror ratio
     - 127
     - 97
   * - G at 10 mA, 200 kHz
     - 110 mS
     - 125 mS
   * - Driver current at 0.1 mA
     - 0.66 uA
     - 0.96 uA

Over the crossings the driver current at 10 mA runs from 53 to 103 uA, against 300 uA.
The gate node still follows the supply through the replica, and the bulk path still cancels
(psr bench, tt, 1.8 V: -64.9 dB at the best code against -45.8 dB with the bulk path off).
