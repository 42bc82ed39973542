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
     - layout/ferrule_pass.py draws the pass array (one well ringed by its tap, dummies at both
       ends, straps for 10 mA) and layout/ferrule_bulk_amp.py the bulk amplifier (interleaved
       unit resistors with dummies, common-centroid 1 : 24 mirror, 50 by 50 um MIM) with
       klayout.db, on the primitives of layout/draw.py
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
     - tests/faults/rbig_dropped_zero.patch, a deliberate test bug in layout/ferrule_bulk_amp.py that
       draws the bulk amplifier's input bias resistor a tenth as long, so the input high-pass
       corner rises and the well leads vin at 200 kHz
     - ``make test``: the fault is drawn, extracted and caught by the bulk_phase row

The envelope: no load to a short
--------------------------------

A review of commit 02fe86e read the netlists, benches, layout script and model and simulated
copies of the extracted core outside the specification's benches: at no load, into a short,
through start-up on the shared input, and through the model's fit. Its cases are C1 to C7
below. The minimum load and the current limit that answer C1 to C3 were planned in the note
"Minimum load and current limit" and that plan went to a second review, which got only the
specification and the plan with its two netlists and worked cases through it on scratch
decks with stand-ins. Its findings are D1 to D5. Unless a row names another run, the figures
in the last column come from ``make test`` on commit 105eaec in the working tree
(2026-12-25), where ``signoff run`` gave SIGNOFF PASS on both configurations with 66 of 66
spec items and 5 of 5 planted faults, and from ``make crossings`` on commit d005583, which
holds the same circuits (the crossings record).

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Finding
     - Failing case
     - Fix
     - Covered by, with this cut's figure
   * - C1. The output is not held at no load when hot
     - ff, 1.95 V, 125 C, code 2, no external load: the array leaks more than the divider's
       12 uA, the amplifier sits at 0.09 V and vout reads 1.545 V after 1 ms, 1.616 V after
       6 ms, still rising, with pgood high. tt, 125 C: 1.532 V after 6 ms
     - ferrule_minload, a gate-at-vin pass finger in the pass well, cascoded to the array's
       VSD and mirrored 1 : 150 out of vout. A 1 uF output that only leakage holds is judged
       from a transient that starts at 1.5 V
     - noload_output: 1.5068, 1.5052 and 1.5147 V with no load, 1.5067, 1.5051 and 1.5140 V
       at 10 uA (tt, ss_cold, ff_hot), no drift over the last millisecond. Supply current
       with no load 74.4, 69.5 and 117.1 uA
   * - C2. No current limit
     - vout through 0.5 Ohm: 241 mA at tt, 250 mA at ss_cold, 171 mA at ff_hot, through
       straps drawn for 10 mA
     - ferrule_limit, a sense finger whose drain is held at vout, compared with 55 times a
       5 uA copy of nbias, and a clamp that lifts the pass gate. A driver-current ceiling was
       ruled out first, because the ratio of pass to driver current grows from about 110 to
       360 to 640 into a short (note "Minimum load and current limit")
     - short_circuit_current: 45.9, 48.7 and 41.2 mA, and 36.0 to 61.2 mA over the crossings.
       limit_near_regulation (output pulled to 1.2 V): 27.3, 29.0 and 24.9 mA, and 24.9 to
       29.2 mA over the crossings. limit_idle_full_load: clamp VSG 0.082, 0.073 and
       0.097 V at 10 mA; limit_idle_system: 0.108 V at worst through every sink step
   * - C3. Start-up inrush on the shared input
     - 10 us ramp into 150 Ohm and 1 uF: 203 mA at tt, 221 mA at ss_cold, 145 mA at ff_hot
       from vin
     - The limit bounds the charge current of the output capacitor
     - startup_peak_current: 44.5, 49.5 and 38.4 mA. startup_settling 66.6, 61.4 and 74.0 us
       into 150 Ohm, overshoot under 1e-7 %
   * - C4. No circuit slip is seen through the model
     - The model fault changes the fit's Python and the layout fault is caught by a bulk row,
       so nothing showed that the model takes its parameters from the circuit
     - The model bench prints the least and greatest ratio of one fitted code's bulk gain to
       the code below, rows model_code_spacing (at least 1.15) and model_code_spacing_max (at
       most 1.45). tests/faults/rs1_tap_swapped.patch, a deliberate test bug, takes rs1's
       third tap in the layout script after segment 12 in place of 21
     - model_code_spacing: 1.259, 1.276 and 1.235. Under the fault the fitted codes 1 and 2
       nearly coincide and the least ratio reads 1.047 at tt, so the fault is caught through
       the model bench
   * - C5. k is not a ratio of unit counts
     - The cell gave k = 24 rb / rs1 (2.4 to 0.8); the codes measure 0.999 to 0.475 at tt
     - The cell, the datasheet and note "Bulk codes over the crossing grid" give
       k = 18 / (n + g), with m1's 1 / gm worth g = 7.5, 8.2 and 9.3 units at -40, 27 and
       125 C. m1 is left undegenerated, because the closed loop's optimum falls with
       temperature faster than the codes do
     - bulk bench at tt and three temperatures: the fit holds all four codes within 0.3%
   * - C6. Load response and output noise unmeasured
     - No bench
     - sink_step (code 0 to 7 and back, 1 mA external) and load_step (0.1 to 10 mA and back
       in 1 us), measured by ferrule/loadstep.py. Output noise is not built yet and waits
       for the drawn blocks
     - sink_step: 3.9, 3.2 and 6.0 mV below the level before the step, settled within 1 mV
       in 0.65, 0.40 and 1.59 us. load_step: 5.8, 4.8 and 8.9 mV, settled in 3.1, 2.3 and
       8.0 us. Overshoot under 0.004 mV, because the response is overdamped, so the
       undershoot is the static load regulation
   * - C7. Power-good margin at the slow corner
     - Hysteresis 10.24 mV at ss_cold, 0.54 mV above its 9.7 mV floor, with its mismatch
       rows at tt only
     - Mirror load of eight units a side in place of ten, second stage 17 units wide (note
       "Power-good hysteresis at the slow cold corner"). The three mismatch rows of the
       comparator run at ss_cold and ff_hot as well
     - pgood_hysteresis: 14.5, 12.4 and 16.7 mV. Over 30 samples at each corner the
       hysteresis stays within 11.8 to 17.4 mV and the trips within 0.5868 to 0.6143 V
   * - D1. The minimum load misses the driver's floor
     - sf, 125 C, 1.75 and 1.95 V, no load: the driver's floor current with the amplifier at
       its low rail, mirrored into the array, exceeds what the output draws. The first cut
       drifted up by 2.7 mV/ms at sf, 1.95 V, 125 C (noload bench, crossing sf_1v95_125)
     - A 1 uA pull-up on the gate node from the limit's reference diode takes that floor
     - noload at sf_1v95_125: 1.5107 V with no load, no drift. Crossings: 1.5051 to 1.5208 V
       with no load and with 10 uA at all 47 crossings, no drift at any
   * - D2. The limit loop's phase margin while limiting
     - Loop broken at the sense finger's gate into a short: 43 degrees at sf, -40 C, 1.95 V
       on the real circuit (27 to 37 degrees with the review's stand-ins), crossing at 50 to
       65 MHz near the pass gate's pole
     - 0.29 pF of Miller capacitance from the comparison node to the gate. The sense finger's
       gate got a pin of its own so that the limit_loop bench breaks the loop there by double
       injection
     - limit_phase_margin: 83.0, 84.7 and 82.3 degrees, crossing near 11 MHz, and 80.9
       degrees at worst over the crossings (ff, 1.95 V, -40 C)
   * - D3. Mismatch of the limit's mirror
     - The comparator device alone (2 / 0.5 um lvt) moved the limit by 8.8% for one sigma of
       its threshold, so the limit near regulation could fall to 16.8 mA at three sigma at
       ff, 125 C, 1.95 V
     - Mirror and comparator units of 4 / 1 um, mirror 55 : 1
     - 30 mismatch samples of the short bench at ff_1v75_m40 and fs_1v75_125 (signoff sim of
       benches/crossings.toml on commit 105eaec): short-circuit current 54.9 to 65.2 and 34.8
       to 40.8 mA, limit at 1.2 V out 24.3 to 32.7 and 22.5 to 27.1 mA
   * - D4. The clamp saturates while vin is low in the ramp
     - ss, -40 C, 1.75 V, vin 1.14 to 1.3 V: the review's stand-in driver pulled the gate to
       0.07 V and the pass current peaked at 58 mA
     - None: the real driver's current falls with vin, and the peak stays under the 80 mA
       row
     - startup_peak_current 49.5 mA at ss_cold. Crossings: 60.3 mA at worst (sf, 1.75 V,
       -40 C, 150 Ohm), settling within 75.5 us everywhere
   * - D5. The limit's standing current is not in the budget
     - 7.5 uA at every corner, and 0.1 mA in the sense path at 10 mA
     - Counted in the quiescent budget of the note "Minimum load and current limit"
     - quiescent_current: 74.4 uA at tt (65.2 uA before the two blocks), against 140 uA

Sound on checking by the plan's review: the m= copies of kit devices give exactly their
ratios; the minimum load sinks 1.45 to 1.67 times the array's off current at ff, 125 C and
costs picoamperes cold; its cascode holds the finger within 3 to 83 mV of vout; the limit
holds 23 to 26 mA at 1.3 to 1.45 V out and 35 to 57 mA into the short over the five
processes, both temperature ends and both supply ends; the limit fails safe when the bias
arrives after the driver wakes; at 10 mA the clamp stays off; the new blocks add under
-64 dB of ripple at vout and 1 to 2% to the gate capacitance.
