Design review
=============

The first table holds the faults found in the plan by hand calculation, before any design
work. The second holds the faults found by reading the first transistor cut's netlists and
benches and simulating them, and the cases that the drawn core had to hold. Later tables hold
the envelope from no load to a short, and the drawing of every block with its output noise.
No limit was eased.

Unless a row names another run, the figures in the last column of the first two tables come
from ``signoff run signoff/ferrule.toml`` (``make test`` on a clean clone of commit 808774d), in
which the pass array and the bulk amplifier are simulated from their drawn layout, extracted
with capacitance only, and from ``make crossings`` over the 47 crossings of the ranges on the
same extracted core (the crossings record of that time). The later tables name their own runs.
The design notes in doc/notes give the attempts behind each fix.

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
     - signoff/core.toml (kind analog): Magic DRC and netgen LVS clean on both blocks. The
       other seven blocks were drawn later (E1 below)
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
     - tests/faults/rbig_dropped_zero.patch, a deliberate test bug that makes the bulk
       amplifier's input bias resistor a tenth as long in its cell and its layout script alike,
       so the input high-pass corner rises and the well leads vin at 200 kHz. A slip in the
       layout alone is refused by LVS at extraction (tests/faults/sink_finger_slip.patch, one
       sink segment drawn with 60 um fingers in place of 150 um)
     - ``make test`` on commit 6f534f3: the bias resistor fault passes LVS and is caught by the
       bulk_phase row (10.5 to 19.1 degrees against 3). The finger slip stops ``make
       extract`` with the layout's and the schematic's widths of the segment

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
       third tap after segment 12 in place of 21, in the cell and the layout script alike, so
       LVS passes
     - model_code_spacing: 1.259, 1.276 and 1.235. Under the fault the fitted codes 1 and 2
       nearly coincide and the least ratio reads 0.059 to 1.047 over the three corners
       (``make test`` on commit 6f534f3), so the fault is caught through the model bench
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
       in 1 us), measured by ferrule/loadstep.py. Output noise waited for the drawn blocks
       and has its own bench since (N1 to N6 below)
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

Every block drawn, and the output noise
---------------------------------------

The error amplifier, the driver, the divider, the sink, the power-good comparator, the minimum
load and the current limit were then drawn beside the pass array and the bulk amplifier, one
script a block on shared drawing primitives, and every bench now simulates the nine blocks
extracted with capacitance only. The E rows hold what the drawing changed. Each shift was
found by running eighteen benches at the three corners, and the whole-circuit bench at tt,
once on the schematic netlists (``signoff sim --schematic``) and once on the extracted blocks,
on the circuits of commit 6f534f3, and every figure that moved by more than 1 dB, 2 degrees
or 10% is named below. Its cause comes from scratch copies of the bench's deck in which one
block's extracted netlist was exchanged for its schematic. The output-noise plan (the note "Output noise", the noise bench
and its rows) went to a review that got only the specification and that plan and worked cases
through it on scratch decks of the schematic netlists. Its findings are N1 to N6. Unless a row
names another run, the last column comes from ``make test`` on commit 6f534f3.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Finding
     - Failing case
     - Fix
     - Covered by, with this cut's figure
   * - E1. Guessed wire loads
     - The schematics carried estimated wire capacitors (20 fF at the amplifier's output and
       10 fF on its tail, 20 and 5 fF in the driver, 20 fF at each divider tap, 60 fF on the
       sink's gate line and 100 fF at its output, 10 to 20 fF in the limit and the minimum
       load) and a well diode on the amplifier's and the comparator's pairs. Drawn, the divider
       taps carry 1.7 and 2.4 fF, the limit's detect node 42 fF and the sink's gate line 363 fF
     - Every estimate removed. Each block is drawn with the matching it relies on: the
       amplifier's pair common-centroid with dummies in a well of its own at the tail and its
       load as two common-centroid fingers a side, the driver's replica as one pass finger
       beside its lvt cascode, the divider as 100 unit resistors with the lower leg split at
       both ends of the upper, the sink's segments interleaved 2 1 2 0 2 1 2 on 3 um met3
       buses, the comparator's mirror interleaved. Parallel fingers of the extraction are
       merged for the benches (note "Merged fingers in the extracted netlists")
     - Magic DRC and netgen LVS clean on all nine blocks, each with a row of its own
       (signoff/core.toml). No "Schematic of" line in either configuration's run
   * - E2. Phase margin lower on the drawn blocks
     - Loop bench at 10 mA and 10 mOhm: 73.1, 70.9 and 82.2 degrees on the schematics, 68.0,
       65.2 and 79.4 degrees drawn (tt, ss_cold, ff_hot). The drawn error amplifier costs 3.8
       of the 5.1 degrees at tt, with 25 fF on its mirror's diode node, 8 fF at its output
       and 42 fF of well and wiring on its tail; the driver costs 0.8 and the divider 0.3
     - None needed. The margin stays 20 degrees above the row's 45
     - phase_margin: 68.0, 65.2 and 79.4 degrees
   * - E3. Supply rejection moved at ff_hot and at 1 MHz
     - PSR at 200 kHz at ff_hot: -69.5 dB on the schematics, -68.2 dB drawn, improvement 28.9
       and 27.7 dB. The drawn pass array accounts for most of it (-69.1 dB with its schematic
       alone). PSR at 1 MHz at ss_cold improves from -58.3 to -59.6 dB. With the schematic
       amplifier alone it reads -55.9 dB, so the drawn amplifier, whose tail carries 42 fF of
       well and wiring that its schematic lacks, gains 3.7 dB there, while the drawn driver
       and bulk amplifier each give back 1.6 to 1.7 dB
     - None needed
     - PSR -65.3, -66.7 and -68.2 dB at 200 kHz, improvement 19.1, 17.7 and 27.7 dB; at
       1 MHz -58.6, -59.6 and -61.0 dB
   * - E4. Power-good slower and higher during the supply ramp
     - pgood bench: the rising delay grows from 0.73, 0.67 and 0.79 us to 0.87, 0.79 and
       0.93 us, because the comparator's internal nodes carry 52 fF (diode), 23 fF (first)
       and 24 fF (second), slewed by about 1 uA. System bench at tt: the highest pgood level in
       the first 8 us of the ramp rises from 0.027 to 0.146 V. The comparator's drawn output
       couples 2.4 fF to vin and 2.5 fF to state_b against the bench's 20 fF load, while
       nothing holds it low with vin under the thresholds. Removing those two capacitors from
       the extraction gave 0.083 and 0.118 V
     - None needed. The level is a quarter of the 0.6 V row, and the decision time stays
       under a sixth of its 10 us
     - pgood_power_up: 0.146, 0.175 and 0.125 V. pgood_delay: 1.47, 1.63 and 1.11 us
   * - E5. Sink figures
     - sink bench: the kick on nbias when all segments switch falls from 59.8 to 52.5 mV at tt
       and from 53.3 to 42.5 mV at ss_cold, because the drawn gate line holds 363 fF (with
       the schematic sink alone it is 59.8 mV again). Code 0 leakage moves between 0.2 and
       6 nA with the drawn junctions. sink_step at ss_cold settles in 0.46 us, not 0.52 us,
       which the drawn error amplifier sets (0.51 us with its schematic alone)
     - None needed
     - sink bench at code 7: 8.76, 8.44 and 9.21 mA. sink_step settling: 0.74, 0.46 and
       1.64 us
   * - E6. The output's mismatch range wider
     - accuracy bench, 30 samples at tt: 1.485 to 1.527 V drawn, against 1.489 to 1.510 V in
       the run of commit 105eaec and 1.487 to 1.516 V on today's schematics
     - None needed. Over 90 samples (three seeds, ``signoff sim`` of the accuracy bench) the
       standard deviation is 7.7 mV on the schematics and 8.3 mV drawn, a difference within
       the spread of the estimate. The extremes of 30 samples move because the extracted
       netlist's order gives each device another draw
     - output_accuracy: 1.484 to 1.528 V over the three corners, against 1.455 to 1.545 V
   * - N1. The 0.1 mA figure at tt
     - The note's table gave 63.2 uVrms at 0.1 mA and tt, which is the ss_cold figure; the
       review computed 67.8 uVrms on the schematics
     - Table corrected
     - output_noise: 68.0 uVrms at 0.1 mA at tt
   * - N2. Bulk path on and off at light load
     - The note said the codes and the bulk path off differ by under 0.1 uVrms. That holds at
       10 mA only. At 0.1 mA the bulk path adds 1.7 uVrms at tt
     - Note reworded
     - output_noise_bulk_off: 66.3 uVrms at 0.1 mA at tt
   * - N3. The best code at light load
     - The row took the code with the best PSR at each load, k1 at 0.1 mA and k2 at 10 mA at
       tt, while the trim is static. It changed the figure by under 0.02 uVrms
     - The row reads the worst of the four codes
     - output_noise: 79.0, 70.8 and 85.9 uVrms at 10 mA
   * - N4. Supply noise in the band
     - The note quoted -65 dB at 200 kHz, outside the band. In the band the PSR at tt is about
       -46 dB to 1 kHz, -50 dB at 10 kHz and -64 dB at 100 kHz (code 2)
     - Note gives the in-band PSR: 1 mVrms of supply noise near 1 kHz adds about 5 uVrms
     - Not a row
   * - N5. ngspice's integral taken on trust where it is infinite
     - ferrule/noise.py accepted ``inf`` as ngspice's band value, since any finite integral is
       within 1% of it. The integral to 1 MHz was never compared
     - Both integrals must be finite and positive, and both are compared with ours to 1%
     - tests/test_noise.py: inf, nan, zero and negative values fail, and a 3% gap to 1 MHz
       fails
   * - N6. Margin for flicker spread
     - At ff_hot the flicker part is about 70 uVrms and the white part 49 uVrms, so 2 dB more
       flicker power reads 101 uVrms
     - The datasheet gives the noise as simulated on the kit's typical flicker
       coefficients, not as a limit
     - Not a row

Consistent on checking by the noise review: one divider unit reads 1500.6, 1642.6 and
1366.2 Ohm over the corners and the divider's share at the output is 61 nV/rtHz at tt, as the
note says; the flicker integral of 676 nV/rtHz over the band is 65 uVrms; the source table of
the note reproduces; 1 and 3 mA, 125 C at ss and tt, and the 0.1 Ohm ESR end all read below the
worst case of the row; a noisy 10 kOhm reference resistor would add 10.1 uVrms; holding the
bias current quiet changes nothing measurable; and the measurement's integral agrees with
ngspice's to 0.004%. The review did not check the extracted netlists, the flicker
coefficients' ratio or their spread over corners, the larger mirror load tried in the note,
or the datasheet's plot script.

Protection on a shared supply
-----------------------------

A reading of the hard macro's extracted blocks found three cases that no bench covered, S1 to
S3 below, and a fourth, S4, on the way. They were read at 10 mA, 1 uF with 100 mOhm ESR and
code 2. The reverse blocking that answers S1 and S4 was planned in the note "Reverse blocking",
and that plan went to a review that got only the specification and the plan and worked cases
through it on scratch decks of its own with the kit's devices and stand-ins for the other
blocks. Its findings are R1 to R9. Unless a row names another run, the last column comes from
``make test`` on a clean clone of commit 92cf8b1 (signoff/ferrule.toml, signoff/core.toml and
signoff/macro.toml) and from ``make crossings`` on the same circuits, which the crossings
record names.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Finding
     - Failing case
     - Fix
     - Covered by, with this cut's figure
   * - S1. The output drains back into vin
     - Once vin falls below vout the driver pulls the gate to 0 V and the array conducts
       backwards. A brown-out from 1.8 to 1.2 V for 100 us sends 89 to 116 mA into vin and
       forward-biases the drains to the well by 0.28 to 0.32 V (tt, ss_cold, ff_hot and ff,
       1.95 V, -40 C). A power-down to 0 in 10 us at 1 mA reaches 111 mA and 0.71 V
     - ferrule_reverse: with vout above vin the gate and the well are cut off from the driver
       and the bulk amplifier and pulled to vout, from a supply that is the higher of vin and
       vout
     - brownout and powerdown benches at 10 and 1 mA, and 10 and 100 us falls. Drain-to-well
       forward bias at most 0.190 V, source-to-well 0.132 V, reverse current after 10 us at
       most 0.22 mA (its peak 18 to 23 mA as vin crosses vout at 10 mA), no overshoot, back
       within 2% in 23 us and at most 63 mA from vin on the way back. Over the crossings at
       most 0.201 V, 0.142 V, 0.22 mA and 78 mA
   * - S2. The short against the metal
     - The limit lets 36 to 62 mA through a 0.5 Ohm short over the crossings, while the pass
       array's 4 um met3 buses carry 27 mA at the technology LEF's 90 C, and the range reaches
       125 C, where the LEF gives no figure
     - Densities scaled to 125 C by Black's equation (2.67 times less). The array's buses and
       columns drawn on met3 and met4, its row straps widened, and the macro's vin and vout
       straps on met4 and met5, every conductor sized for 66 mA and asserted by its script
     - short_circuit_rating: at most 49.0 mA at the three corners and 62.3 mA over the
       crossings, against 66 mA. The note "The output path's metal at 125 C"
   * - S3. Coupling into fb
     - At tt, 5 fF from vin to fb costs 1.8 dB of rejection and of improvement, and 20 fF
       leaves 7.5 dB of improvement, under the 10 dB row. No bench read the coupling
     - The coupling command bench reads the whole macro's extraction
     - coupling rows in signoff/macro.toml: vin to fb 0.26 fF, vin to vref 0.34 fF, drive to
       ea_out 1.08 fF (most of it inside the driver), everything else under 0.02 fF, against
       2 fF
   * - S4. pgood floats with vin low
     - With vin under about 0.7 V pgood sat at 55 to 60% of vin (0.45 V at ss_cold), because
       nothing held it low
     - pgood passes the comparator's decision through a nor whose pull-downs for reverse and
       for a low vin run from the higher of vin and vout
     - brownout and powerdown benches: pgood low 1.1 to 1.5 us into the dip, at most 1.4 mV
       from 10 us after vin drops under vout to the end of the power-down, high again within
       21 us of vin's return
   * - R1. The gate switch's dead band
     - Regular devices in the gate switch measured 1.1 kOhm at 0.8 V and 49 kOhm at 1.0 V of
       gate at ss and -40 C, where the gate sits at 10 mA. That pole would break the phase
       margin at light load
     - lvt nfet (20 um) and pfet (40 um) in the switch
     - phase_margin: at least 65.1 degrees; phase_margin_gates at least 66.7 degrees;
       limit_phase_margin in the crossings record
   * - R2. Start-up forward bias
     - With the block unpowered reverse floated near vmax and the well switch stayed open, so
       the well charged through the array's sources: 0.49 V of forward bias at tt and 0.68 V at
       ss_cold in the review's deck, 0.41 and 0.54 V in ours
     - lvt logic, selector and switches, a hold on reverse gated by vin, and an nfet beside the
       well's pfet switch. The note "Reverse blocking at power-up and at the end of a
       power-down"
     - forward_bias_startup: at most 0.166 V (ss_cold), against 0.064 V before the block
   * - R3. Gate cut off during start-up
     - The gate switch stayed open until vin reached 1.5 V at ss_cold, and the gate then met
       the driver at once: 80 mA in the review's deck, 175 mA from vin in ours
     - As R2
     - startup_peak_current: at most 50.2 mA (ss_cold), as before the block
   * - R4. Slow falls go undetected
     - Reverse current flows undetected until it lifts vout above vin by the trip point
       across the array's resistance, about 13 mA at tt. A fall over 1 ms at no load streams
       1.7 mA back for 400 us
     - None in this cut. A lower trip needs larger sensing devices, about 100 um2 each for
       1.5 mV of sigma. The rows hold the 10 and 100 us falls
     - Not a row. The trip is 37 to 64 mV on the block's own bench (core_reverse)
   * - R5. The comparator's figures
     - The plan's 25 mV trip reads 41 mV at 27 C in the review's deck (33 to 49 mV from -40
       to 125 C), with 4 to 6 mV of mismatch sigma
     - The plan states the simulated figures
     - reverse_trip_alone: 36.9 to 63.7 mV; reverse_hysteresis_alone: at least 37.3 mV
   * - R6. The block collapses at the end of a power-down
     - Once vout, then vmax, is too low for the logic the switches hand the well back to the
       bulk amplifier at 0 V: 0.19 to 0.21 V of drain-to-well bias in the review's deck. A
       resistor across the well switch, tried for R2, made it 0.37 V at ss_cold
     - Keepers from vout gated by vin hold reverse, the gate and the well, and the resistor was
       dropped
     - powerdown_drain_bias: at most 0.179 V, and 0.195 V over the crossings
   * - R7. Recovery from dropout
     - During the dip the amplifier sits at its rail with vref held, so on vin's return the
       output rises at the limit's current until the amplifier recovers, an overshoot if that
       takes over about 1.2 us. No-load recovery was not planned
     - No change: the overshoot reads under 0.001% at 10 and 1 mA
     - brownout_overshoot, brownout_settling. No load is not a row
   * - R8. Holding pgood low
     - Logic on vmax cannot act while vmax is under about 0.9 V at ss_cold, and the plan gave
       no threshold for the low-vin detector
     - The nor's pull-downs run from vmax, and pgood stays low through the dip and the
       power-down as long as vout holds charge. Below that both supplies are under a
       threshold and pgood can rise no higher than vin
     - brownout_pgood_held, powerdown_pgood_held: at most 1.4 mV
   * - R9. The well switch's resistance
     - A 16 um pfet measured 150 to 280 Ohm in regulation. Ours at 20 um raised the bulk
       amplifier's output resistance to 3.11 kOhm at ss, 1.75 V, 125 C, over the 3 kOhm row
     - An 80 um lvt pfet, about 70 Ohm there. The fit benches of the model drive the gate and
       the well through the block, as the regulator does
     - bulk_output_resistance: 2.90 kOhm at that crossing (scratch run) and in the crossings
       record; model_psr_agreement at most 1.02 dB

The first crossings run of the drawn block found two more, X1 and X2, and a power cycle after
it found X3:

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Finding
     - Failing case
     - Fix
     - Covered by, with this cut's figure
   * - X1. The hold wins at sf and -40 C
     - 100 us power-down at 10 mA, sf, 1.95 V, -40 C: the hold kept reverse at 0.31 V while
       vmax sagged, so the block never took over. 0.32 V of drain-to-well bias, pgood at 1.0 V
     - The hold at L 8 um, after four tries. The note "Reverse blocking at power-up and at
       the end of a power-down"
     - powerdown_drain_bias and powerdown_pgood_held in the crossings record: at most 0.195 V
       and 3 mV, and 0.080 V at that crossing
   * - X2. Leakage into vout with no load
     - fs, 1.95 V, 125 C, no load: 1.55 mV of drift in the last millisecond, against 1 mV,
       through the lvt vout switch of the selector and the lvt well keepers
     - The vout switch 1 um long, the well keeper 1 by 1 um, a regular well pull-up
     - noload_drift in the crossings record: 0.17 mV at that crossing
   * - X3. Held at vin's return
     - vout of 0.1 to 0.7 V starved the bias off vmax, 0.58 V at tt
     - Vin bias while reversed, lvt sense pair (note "Reverse blocking at vin's return")
     - powercycle_source_bias: 0.13 V, make test on ccc0043

The block costs little in regulation. The best code's rejection at 1.8 V moves by at most
0.2 dB at the three corners (-65.2, -66.6 and -68.0 dB against -65.3, -66.7 and -68.2 dB), and
the supply current with no load at ff_hot rises by 3.3 uA to 120.8 uA. A cut with lvt keepers
and pull-ups on the well had cost 6.4 dB at ff_hot through their leakage. The review did not check the 5 fF
coupling case, since the divider's impedance was not in its documents.
