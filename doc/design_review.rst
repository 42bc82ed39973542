Design review
=============

The review ran twice. The first table holds the faults found in the plan by hand calculation,
before any design work. The second holds the faults found by reading the first transistor
cut's netlists and benches and simulating them, and the cases that the drawn core had to hold.
No limit was eased.

Unless a row names another run, the figures in the last column of both tables come from
``signoff run signoff/ferrule.toml`` (``make test`` on a clean clone of commit 808774d), in
which the pass array and the bulk amplifier are simulated from their drawn layout, extracted
with capacitance only, and from ``make crossings`` over the 47 crossings of the ranges on the
same extracted core (the crossings record). The design notes in doc/notes give the attempts
behind each fix.

The plan
--------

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
     - Codes in equal ratios of about 1.27 (k = 0.475, 0.623, 0.785, 0.999 at tt) over the
       range of the closed loop's optimum. k is set by unit counts of one res_high_po segment
       and a 1 : 24 mirror, not by a difference of gains
     - psr bench, every code: improvement 19.0 dB at tt, 16.8 dB at ss_cold and 27.3 dB at
       ff_hot. Crossings: at least 16.8 dB of improvement at every one of the 47 crossings (ss, 1.8 V, -40 C and ff, 1.75 V, -40 C)
   * - The bulk amplifier's output resistance lags the well
     - 20 kOhm into 1.5 pF of well to quiet nodes gives 8.7 to 10.8 dB of improvement at ss_cold
     - high
     - Well load of two strings of two unit segments (2.4 kOhm at tt), offset current near 27 uA
     - bulk bench: 2.39 kOhm at tt, 2.63 kOhm at ss_cold, phase -1.85 degrees at worst into the
       drawn well. Crossings: 2.83 kOhm and -2.56 degrees at worst (ss, 1.75 V, 125 C)
   * - Pass length sets the feedthrough
     - At L 0.2 um the optimum k falls below every code
     - high
     - L = 0.15 um, 100 fingers of 30 um
     - pass bench: k_opt 0.487 at ss_cold, 0.61 at tt, 0.766 at ff_hot, inside the codes.
       Bulk-off PSR -45.8 dB at tt
   * - pfet_01v8 input pair has no headroom at 1.75 V
     - VSG near 1.1 V at ss and -40 C leaves the tail in triode
     - high
     - pfet_01v8_lvt pair in its own well at the tail
     - ea bench: pair VSD above Vdsat 0.38 V at tt, 0.56 V at ss_cold, 0.15 V at ff_hot. See
       also finding A1 below
   * - Loop crossing not set by the plan
     - Crossing near 0.8 MHz with the EA pole three times above 300 kHz gives 42 degrees
     - medium
     - Driver G about 100 mS at 10 mA, EA pole well above the loop's crossing
     - loop bench: 60.0 degrees at worst (ss_cold, 10 mA, 10 mOhm), crossing 540 kHz at tt,
       every code and bulk off
   * - Forward-bias stack equals the limit
     - 150 mV of offset and 100 mV of excursion at ss_cold
     - medium
     - Well offset near 65 mV, set by the same kind of resistor that it crosses
     - forward_bias rows of every bench: 0.075 V at worst (system, ss_cold); 0.138 V in the
       line transient
   * - Switching the sink's gates onto nbias collapses every bias
     - Code 4 to 7 puts up to 17 pF of discharged gate onto nbias
     - medium
     - The sink has its own bias leg, with its gates held and the segments switched in their
       drains. The leg is off at code 0
     - system bench logs nbias at every checkpoint: nbias_min_v 0.696 V at tt, its idle level,
       0.636 V at ff_hot
   * - The model must agree at the cancellation null
     - At the best code the PSR is a residual, so a 1% error in the bulk gain moves it by 3.5 to 5%
     - medium
     - The model fits the pass with its driver and the complex bulk gain of each code
     - model bench (run of commit 3602455): 0.90, 1.13 and 1.73 dB at tt, ss_cold and ff_hot
       over every code and bulk off. The planted sign slip in the fit is caught by
       model_psr_agreement
   * - The system bench loads the regulator past its rating
     - 10 mA external and 8.75 mA of sink
     - low
     - The external load drops to 1 mA before the sink steps
     - system bench logs the supply current at every checkpoint: 10.19 mA at most at tt and
       10.42 mA at ff_hot, where the sink runs high (9.21 mA at code 7)
   * - A periodic key passes the key rule
     - 0x2492 comes from a data pin cycling every third clock
     - low
     - Key 0xD3A4, with no period shorter than 16 bits
     - decoder testbench tries every periodic pattern of period 1 to 15: failures 0
   * - The replica mirror ratio is lower than the finger count
     - DIBL at the replica's higher VSD cuts the ratio to about 40
     - low
     - Driver budget of 300 uA at 10 mA; later an lvt cascode on the replica (A6)
     - driver bench: 78.6 uA at tt, 84.3 uA at ss_cold, 55.4 uA at ff_hot (ratio 119 to 181).
       Crossings: 55 to 102 uA, the most at ff, 1.75 V, -40 C
   * - The crossings left out fast and hot at low supply
     - ff, 125 C and 1.75 V has 250 mV across the pass device, and the ff optimum of k is the
       highest. PSR is otherwise only checked at 1.8 V
     - medium
     - ``make crossings`` runs every block bench and the PSR bench over the whole grid of
       process by supply by temperature, ff, 125 C and 1.75 V among them
     - crossings: PSR -58.4 dB and 19.1 dB of improvement at ff, 1.75 V, 125 C, the worst PSR of the grid

Corners, mismatch and the drawn core
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Finding
     - Failing case
     - Fix
     - Covered by, with this cut's figure
   * - A1. The error amplifier runs out of headroom at ff and 125 C
     - ff_hot, 1.75 V, 10 mA: the input device had 9 mV less than its Vdsat across it, the gain
       fell from 31 at tt to 3, fb was 14.2 mV low and 4 of 30 mismatch samples fell below
       1.455 V (worst 1.4455 V, accuracy bench). The locked accuracy row is judged at tt only
     - The driver's gate level moved down (lvt NMOS 12 / 0.5 um, cascoded replica); pair
       20 / 2 um, load 8 / 4 um, tail W 8 um. Gain 86 at tt. Note "Error amplifier headroom
       and gain"
     - ea_pair_headroom: 0.38, 0.56 and 0.15 V (tt, ss_cold, ff_hot).
       output_accuracy_slow_cold: 1.4888 to 1.5098 V; output_accuracy_fast_hot: 1.4905 to
       1.5112 V, 30 samples at 1.75 V each. Line change 1.75 to 1.95 V at 10 mA (accuracy
       bench): 0.93, 0.68, 1.89 mV. Crossings: the pair keeps 0.048 V above Vdsat at fs, 1.75 V, 125 C against the 0.1 V of the row (pending with three attempts)
   * - A2. The bulk-gain codes do not span the pass device's optimum
     - Crossings of the first cut: optimum 0.41 to 0.98 against codes 0.49 to 0.82; 11.9 dB of
       improvement at ff, 1.75 V, -40 C
     - Codes re-spanned in equal ratios over the grid's optimum, k = 0.475 to 0.999 at tt;
       the psr bench prints each code's gain over the optimum. Note "Bulk codes over the
       crossing grid"
     - crossings, 45 of the grid plus two: PSR at most -58.4 dB and improvement at least 16.8 dB at every crossing. The closed loop's optimum runs from 0.435 to 1.146 and the codes from 0.448 to 1.082. The pass bench's own gds / gmbs misses our 0.43 row at five ss crossings (0.358 at worst) and stays pending with three attempts
   * - A3. Unlike components set k
     - The mirror's degeneration used W 0.35 um against W 5.73 um, and rb and rs1 had
       different shapes, so the kit's width and end effects, which its corners do not move,
       entered k
     - rs1, its replica, rb and the mirror's degeneration are series and parallel counts of
       two unit res_high_po segments (W 1.41 L 9.2 and W 0.69 L 104), drawn interleaved with
       dummies
     - bulk bench: k 0.475, 0.623, 0.785, 0.999 at tt; bulk_offset 63.1 to 65.1 mV;
       psr_improvement_mismatch at least 18.6 dB over 30 samples at tt
   * - A4. The pass device at hot
     - ss, 125 C, 1.75 V: 0.083 V above Vdsat; ff_hot, 1.75 V: 0.11 V with gm / gds of 4.7.
       The locked row looks at ss_cold only
     - The pass bench prints VSD minus Vdsat of a finger at 10 mA and the corner's lowest
       supply; row pass_saturation_margin at every corner and crossing
     - pass_saturation_margin: 0.160, 0.127 and 0.275 V (tt, ss_cold, ff_hot). Crossings:
       0.071 V at worst (fs, 1.75 V, 125 C) against the row's 0.05 V
   * - A5. Forward bias through fast supply moves was never measured
     - Every forward-bias figure was a DC point or a slow ramp, while the bulk path adds k
       times a fast step of vin to the well
     - Line bench: vin 1.95 to 1.75 V and back with 1 us edges, every code, 10 and 0.1 mA;
       row forward_bias_line (0.25 V)
     - line bench: forward bias 0.138 V at worst; output excursion 0.95, 0.78 and 1.91 mV,
       settling within 1 mV in 0, 0 and 35 us (tt, ss_cold, ff_hot)
   * - A6. Bench and model gaps
     - The driver bench held the well at vin through an ideal source; the EA's lvt well had no
       junction; driver current 399 uA at ff, 1.75 V, -40 C; bulk output resistance
       3.09 kOhm at ss, 125 C; the system plot showed an old power-good pulse
     - Driver bench drives the well with the bulk amplifier; pd2nw diode on the pair's well;
       lvt cascode on the replica (note "Driver current and the replica's DIBL"); unit-segment
       well load; plots made again by ``make plots``
     - driver_full_load_current and bulk_output_resistance at every crossing (above). The
       system plot of the datasheet comes from this tree
   * - A7. Mismatch where matching matters
     - Only the output had mismatch samples
     - Rows of 30 samples at tt: psr_improvement_mismatch, pgood_trip_fall_mismatch,
       pgood_trip_rise_mismatch, pgood_hysteresis_mismatch, sink_code7_mismatch. Note
       "Sink and power-good spread over mismatch"
     - improvement at least 18.6 dB; falling trip 0.5886 to 0.5994 V, rising 0.6007 to
       0.6113 V, hysteresis 11.4 to 12.7 mV; sink at code 7 7.88 to 9.47 mA
   * - B1. The core drawn
     - No block was drawn; the PSR rows rest on the well's capacitance and strap resistance
     - layout/core.py draws the pass array (one well ringed by its tap, dummies at both ends,
       straps for 10 mA) and the bulk amplifier (interleaved unit resistors with dummies,
       common-centroid 1 : 24 mirror, 50 by 50 um MIM) with klayout.db
     - signoff/core.toml (kind analog): Magic DRC and netgen LVS clean on both blocks
   * - B2. Blocks judged alone
     - The well's load on the bulk amplifier was an estimate (cwire)
     - Capacitance-only extraction of both blocks in every bench; rows on each block alone
     - pass_well_capacitance 4.82 to 4.85 pF; bulk_phase_alone -2.26 degrees at worst
       (ss_cold), after the node-z fix of note "Phase lag of the drawn bulk amplifier"
   * - B3. Every row on the extracted core
     - The schematic cut's figures did not include the drawing
     - Every bench of both configurations simulates the extracted blocks
     - PSR -64.8, -65.5, -67.7 dB and improvement 19.0, 16.8, 27.3 dB (tt, ss_cold, ff_hot).
       Every row of the specification that is built is met
   * - B4. A layout fault must be caught
     - None planted
     - tests/faults/rbig_dropped_zero.patch, a deliberate test bug in layout/core.py that
       draws the bulk amplifier's input bias resistor a tenth as long, so the input high-pass
       corner rises and the well leads vin at 200 kHz
     - ``make test``: the fault is drawn, extracted and caught by the bulk_phase row
