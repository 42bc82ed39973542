Error amplifier headroom and gain
=================================

The error amplifier is a 5T stage with an lvt pair in its own well at the tail, an nfet
mirror load, and its output on the gate of the driver's NMOS. The first cut used a 40 / 1 um
pair, a 4 / 2 um load and a 20 / 0.5 um nfet_01v8 driver.

At ff, 125 C and 1.75 V with 10 mA out, the lvt VSG fell to 0.23 V, so the tail sat at
0.83 V, while the driver needed 0.72 V on its gate. xinn was left 9 mV short of
saturation. The gain fell from 31 at tt to 3, the error at fb was -14.2 mV (ea bench,
ff_hot, 1.75 V), and 4 of 30 mismatch samples fell below 1.455 V, the worst at 1.4455 V
(accuracy bench, ff_hot, 1.75 V, 30 samples). A step of the supply from 1.75 to 1.95 V moved
vout by 21.8 mV there (accuracy bench, ff_hot, nominal sample). The gain of 31 at tt was
low as well. The pair's drain conductance at L 1 um was 1.9 of the 2.3 uS at the output, and the
0.11 V between the output and the mirror node came through as 3 mV of systematic offset at
fb, which used the whole loop-gain share of the accuracy budget.

Fix
---

We moved the driver's gate level down instead of the tail up. The driver is now an lvt
NMOS, and with the cascoded replica (see the note on the driver current) it carries 53 to
103 uA over the crossings in place of 127 to 365 uA. Its gate sits at 0.59 V at ff_hot and 0.66 V at tt. The
pair went to 20 / 2 um, which cuts its drain conductance and adds some VSG, and the load
went to 8 / 4 um, which puts the mirror node within 30 mV of the driver's gate level, so
the systematic offset is now under 1 mV. The tail devices went from W 2 to W 8 to keep
their own margin at ss_cold. The currents are unchanged (10 uA tail, 2.5 uA leg, 5 uA bias
diode), and the quiescent current at tt stays at 65.2 uA (quiescent bench, tt).

The pair's well also has its junction to the substrate now, as the kit's pd2nw parasitic
diode on the tail node. Its area and perimeter are an estimate of the drawn well
(18 x 16 um), to be replaced by the extracted figure.

Two other fixes were tried and dropped:

- The pair's well at vin lifts the tail by 0.15 to 0.2 V through body effect and gave 0.18 V
  of margin at ff_hot. The pair then carries supply ripple into the output, and the
  improvement from the bulk path at 200 kHz fell from 21 dB to 0.5 dB at tt (psr bench, tt,
  with the well at vin), because the optimum bulk gain moved to about eight times the codes.
- A 40 / 4 um pair gave a gain of 117 at tt, but its gate area on the fb side, driven from
  about 36 kOhm by the divider, lowered the phase margin at ss_cold from 60 to 41 degrees
  (loop bench, ss_cold, 10 mA, 10 mOhm).

Results
-------

Figures from ``signoff sim signoff/ferrule.toml`` on the schematic, at 1.75 V and 10 mA unless
given otherwise. The line change is vout at 1.95 V minus vout at 1.75 V, at 10 mA.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - Pair VSD above Vdsat, worse side (ea)
     - 0.38 V
     - 0.56 V
     - 0.15 V
   * - Tail VSD above Vdsat (ea)
     - 0.43 V
     - 0.26 V
     - 0.64 V
   * - Gain, gm / gds at the output (ea)
     - 86
     - 94
     - 48
   * - Error at fb (ea)
     - 0.12 mV
     - 0.02 mV
     - 0.56 mV
   * - vout over 30 samples (accuracy)
     - 1.489 to 1.510 V
     - 1.489 to 1.510 V
     - 1.491 to 1.511 V
   * - Line change, nominal sample (accuracy)
     - 0.93 mV
     - 0.68 mV
     - 1.89 mV
   * - Phase margin, worst case (loop, corner supply)
     - 63 deg
     - 60 deg
     - 76 deg
   * - Crossing at 10 mA, 10 mOhm (loop, corner supply)
     - 540 kHz
     - 639 kHz
     - 352 kHz

The higher gain moved the crossing at 10 mA from about 210 kHz to 540 kHz at tt. The worst
phase margin is at ss_cold with 10 mA and 10 mOhm.

Open case
---------

The crossing fs_1v75_125 leaves the pair 0.048 V above Vdsat against the 0.1 V of its row,
with a gain of 13 and an error at fb of -0.07 mV (ea bench, crossing fs_1v75_125). The lvt
PMOS has its lowest VSG there while the nfet load and the driver have their highest VGS.
Every fix we tried costs phase margin at ss_cold (ea and loop decks on the schematic):

.. list-table::
   :header-rows: 1

   * - Change from the design above
     - Pair margin at fs_1v75_125
     - Phase margin at ss_cold
   * - none
     - 0.048 V
     - 60 deg
   * - lvt load 8 / 4 um, driver 20 / 0.5 um
     - 0.093 V
     - 55 deg
   * - pair 12 / 4 um
     - 0.110 V
     - 46 deg
   * - lvt load 8 / 4 um, driver 30 / 0.5 um
     - 0.127 V
     - 47 deg
