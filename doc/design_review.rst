Design review
=============

The plan was broken by hand calculation before any design work, and the cases below were then
rerun on the first transistor cut. The figures in the last column come from ``signoff run
signoff/ferrule.toml`` (``make test`` on commit 3735d0c) and ``make crossings`` on the schematic of
2026-12-24, unless a row says
otherwise. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with this cut's figure
   * - Four evenly spaced bulk codes miss the best gain
     - Codes at k = 0.2, 0.33, 0.47 and 0.6. A corner whose best k is 0.27 sits 25% from both
       neighbours and cancels only 12 dB
     - high
     - Codes spaced by 1.25 (k = 0.49, 0.59, 0.70, 0.82 at tt) around the measured optimum.
       k is set by the ratio of two res_high_po strings and a 1 : 20 mirror, not by a
       difference of gains
     - pass bench (k_opt 0.46 at ss_cold, 0.61 at tt, 0.82 at ff_hot), bulk bench (gain of every
       code), psr bench (every code). Improvement 20 dB at worst over the corners.
       The crossings span 0.41 to 0.98, wider than the codes, and stay on the pending list
   * - The bulk amplifier's output resistance lags the well
     - 20 kOhm into 1.5 pF of well to quiet nodes gives 8.7 to 10.8 dB of improvement at ss_cold
     - high
     - Well load of 2.6 kOhm, offset current of 25 uA
     - bulk bench: 2.85 kOhm and 1.1 degrees at worst over the corners. ss at 125 C with high
       resistors reads 3.09 kOhm (pending)
   * - Pass length sets the feedthrough
     - At L 0.2 um the optimum k falls below every code
     - high
     - L = 0.15 um, 100 fingers of 30 um
     - pass bench: gds 16 mS and gmbs 26 mS for the array at tt, bulk-off PSR -39.5 dB
   * - pfet_01v8 input pair has no headroom at 1.75 V
     - VSG near 1.1 V at ss and -40 C leaves the tail in triode
     - high
     - pfet_01v8_lvt pair in its own well at the tail
     - ea bench: tail VSD 0.27 V above Vdsat at ss_cold and 1.75 V
   * - Loop crossing not set by the plan
     - Crossing near 0.8 MHz with the EA pole three times above 300 kHz gives 42 degrees
     - medium
     - Driver G about 100 mS at 10 mA, EA pole well above the 200 kHz crossing
     - loop bench: 83 degrees at worst (ss_cold, 10 mA, 10 mOhm), every code and bulk off
   * - Forward-bias stack equals the limit
     - 150 mV of offset and 100 mV of excursion at ss_cold
     - medium
     - Well offset near 65 mV, set by the same kind of resistor that it crosses
     - forward_bias rows of every bench: 69 mV at worst (system, ff_hot)
   * - Switching the sink's gates onto nbias collapses every bias
     - Code 4 to 7 puts up to 17 pF of discharged gate onto nbias
     - medium
     - The sink has its own bias leg, with its gates held and the segments switched in their
       drains. The leg is off at code 0
     - system bench logs nbias at every checkpoint: nbias_min_v 0.696 V at tt, its idle level
   * - The model must agree at the cancellation null
     - At the best code the PSR is a residual, so a 1% error in the bulk gain moves it by 3.5 to 5%
     - medium
     - The model fits the pass with its driver and the complex bulk gain of each code
     - not built yet (pending)
   * - The system bench loads the regulator past its rating
     - 10 mA external and 8.75 mA of sink
     - low
     - The external load drops to 1 mA before the sink steps
     - system bench logs the supply current, the pass current plus about 65 uA, at every
       checkpoint: 10.6 mA at tt and 11.1 mA at ff_hot, where the sink runs 5% high (9.23 mA at
       code 7), so the pass carries about 10.3 mA at that one checkpoint
   * - A periodic key passes the key rule
     - 0x2492 comes from a data pin cycling every third clock
     - low
     - Key 0xD3A4, with no period shorter than 16 bits
     - decoder testbench tries every periodic pattern of period 1 to 15: failures 0
   * - The replica mirror ratio is lower than the finger count
     - DIBL at the replica's higher VSD cuts the ratio to about 40
     - low
     - Driver budget of 300 uA at 10 mA
     - driver bench: 243 uA at ss_cold, ratio 41. ff at -40 C and 1.75 V reads 399 uA (pending)
   * - The crossings left out fast and hot at low supply
     - ff, 125 C and 1.75 V has 250 mV across the pass device, and the ff optimum of k is the
       highest. PSR is otherwise only checked at 1.8 V
     - medium
     - ``make crossings`` runs every block bench and the PSR bench at ff, 125 C, 1.75 V and
       at ss, 125 C, 1.75 V, with the other crossings
     - crossings: PSR -53.6 dB and 17.3 dB of improvement at ff, 125 C, 1.75 V
