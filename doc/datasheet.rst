ferrule datasheet
=================

ferrule is a low-dropout regulator hard macro on SKY130. It regulates a 1.75 to 1.95 V input down
to 1.5 V for loads of 0 to 10 mA, into an external 1 uF capacitor with 10 to 100 mOhm ESR. A
bulk-driven pfet_01v8 pass array cancels the supply ripple that reaches the output through its
own output conductance, so the rejection at 200 kHz is better than -58 dB over every corner and
crossing of the ranges. A serial test mode switches the cancellation off and steps an on-chip
load sink, so that both can be measured on every part.

Every figure here comes from ``signoff run`` of signoff/ferrule.toml, signoff/core.toml and
signoff/macro.toml, run by ``make test`` (``.ci/run``) on a clean clone of commit ccc0043
(2026-12-26), unless it names another run. Every bench simulates the blocks from
their drawn layout, extracted with capacitance only, and the macro's own benches simulate the
whole macro extracted as one cell. The model's figures come from its own bench in the same run,
and the decoder's from Icarus and from OpenROAD in the same run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vin
     - supply
     - 1.75 to 1.95 V, 1.8 V typical
   * - vss
     - ground
     -
   * - vout
     - output
     - 1.5 V, 0 to 10 mA, external 1 uF with 10 to 100 mOhm ESR
   * - vref
     - input
     - 0.6 V from the chip's bandgap
   * - ibias
     - input
     - 5 uA sunk into the macro from a source at vin; the pin is the gate of the bias diode (nbias)
   * - trim0, trim1
     - input
     - static bulk-gain code, logic levels of vin
   * - pgood
     - output
     - high while vout is above about 93% of 1.5 V and under vin; held low while vout is above
       vin, with vin at 0 as well
   * - bulk_off, sink0 to sink2
     - input
     - from the test-mode decoder; low in the field

Every pin lies on met4 at the macro's south edge, and the section on the hard macro gives their
places.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
   * - Input supply vin
     - 1.75 V
     - 1.8 V
     - 1.95 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Load current
     - 0
     -
     - 10 mA
   * - Output capacitor
     -
     - 1 uF
     -
   * - Its ESR
     - 10 mOhm
     -
     - 100 mOhm
   * - vref
     -
     - 0.6 V
     -
   * - ibias
     -
     - 5 uA
     -

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (ss, 1.75 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.95 V, 125 C, resistors and capacitors low). The supply
rejection rows are taken at 1.8 V at each corner, and the accuracy rows at 1.75 V.

Operation
---------

The error amplifier compares vref with 0.4 vout from the divider and drives an lvt NMOS
common-source stage. Its load is a replica of one pass finger, diode-connected in a well of its
own at vin and held at a low VSD by an lvt cascode, so the pass gate follows vin and the array
mirrors the replica current 120 to 179 times (driver bench, ss_cold to ff_hot).

The bulk amplifier senses vin through a 5 pF MIM capacitor. Its input transistor takes a signal
current of vin / rs1 out of a node that feeds a 1 : 24 degenerated mirror, and the mirror's
output sinks about 27 uA through a 2.4 kOhm well load. As vin rises the mirror sinks less, so
the well moves by (1 + k) times the ripple. rs1, rb and the mirror's degeneration are all
built from one unit resistor, but the input transistor's own 1 / gm adds to rs1 and does not
scale with it. The bulk bench at tt fits all four codes within 0.3% with k = 18 / (n + g) for
n units of rs1, where g is the input transistor's 1 / gm counted in units: 7.5 at -40 C, 8.2
at 27 C and 9.3 at 125 C, so it is 45% of code 3's denominator. The codes therefore fall by 6
to 9% from -40 to 125 C. The closed loop's optimum falls by 15% over the same range (psr bench
at tt, crossings record), so the drift costs no cancellation and we left the input transistor
undegenerated. The cancellation is complete when k equals the
gain that nulls the ripple in the closed loop, close to gds / gmbs of the array. The well sits
63 to 65 mV below vin, which forward-biases the pass sources by that much and no more.

Two blocks hold the output over the rest of its envelope. With no load the divider draws only
12 uA, while the pass array leaks up to 29 uA at ff and 125 C. ferrule_minload is one pass
finger with its gate at vin in the pass well, cascoded so that it sees the array's VSD, and an
NMOS mirror sinks 150 times its leakage from vout. It costs picoamperes cold and about 40 uA at
ff_hot, which is why the supply current with no load rises from 74 uA at tt to 117 uA there. A
1 uA pull-up on the pass gate, from the limit's reference, takes the driver's own floor current
with the amplifier at its low rail, which otherwise turns the array on at sf and 125 C.

ferrule_limit senses the pass current with one more finger, whose drain an lvt level shift
holds near vout so that it sees the array's VSD. It mirrors that hundredth of the output
current 55 : 1 against a 5 uA copy of the bias. Near 27 mA the comparison node falls and a
PMOS clamp lifts the pass gate toward vin. During start-up the supply current peaks at the
end of the supply ramp, while vout is still low and the sense reads low, and then holds near
30 mA until the output is up. The input sees at most 50 mA at the three corners (62 mA over the
crossings), and the output settles in 51 to 75 us. Into a short the sense drain can no longer follow vout, the sense reads low,
and the output sources 41 to 49 mA. The limit stays off at full load (its clamp's VSG is under
0.11 V at 10 mA and through every sink step) and its loop keeps over 80 degrees of phase margin
while it limits.

Protection on a shared supply
-----------------------------

The input is shared with digital logic on an automotive supply, which dips during cranking
and collapses at every power-down. ferrule_reverse sits between the driver and the pass gate
and between the bulk amplifier and the pass well. In regulation its two switches are closed
and it draws about 2 uA. Once vout rises above vin by 38 to 55 mV (its own bench over the three
corners), it opens both switches and pulls the gate and the well to vout, so the array
conducts neither way and its drains do not forward-bias the well. The block runs from the
higher of vin and vout, so it holds with vin at 0, and keepers gated by vin hold the state
at the end of a power-down once that supply is too low for its logic. While it is reversed
its comparator is biased from vin as well, so that it can decide as soon as vin returns. It
lets go once vin is back above vout, by 2 to 15 mV on a slow sweep (its own bench, at vin
1.5 V and at the supply) and by 20 to 90 mV on a 10 us return over an output near 1 V. After
a power-down that has let the output decay under about 0.7 V it lets go once vin reaches 0.5 to
0.9 V, where the comparator can decide (scratch runs in the note "Reverse blocking at vin's
return"). The loop then comes back from dropout through the current limit, as at start-up.
While reversed the block holds pgood low.

A brown-out from the supply to 1.2 V in 2 us, 100 us there and back in 2 us, at 10 mA:

.. image:: brownout.png

At 10 mA the load drains the output to vin within about 35 us, the block lets go and the
output follows vin in dropout. At 1 mA the output stays above vin through the dip and the
block holds until vin returns. The drains are forward-biased to the well by at most 0.18 V and
the sources by at most 0.13 V, the current back into vin from 10 us after vout passes vin is
at most 0.22 mA (its peak as vin crosses vout is 13 to 23 mA at 10 mA and 0.9 to 2.7 mA at 1 mA), the output returns
without overshoot within 23 us and draws at most 63 mA on the way back, and pgood falls within
1.5 us of the dip and is back within 21 us of vin's return. A power-down of vin, vref and the
bias to 0 in 10 or 100 us is held the same way, and so is vin's return after it. In the
power-cycle bench all three come back in 10 us once the output has decayed to about 0.4 V
(200 us off at 10 mA, 2 ms at 1 mA). The sources are then forward-biased by at most 0.13 V and
the drains by at most 0.17 V, and the output settles within 65 us of the return. These are rows
of our own at the three corners (the table of every row below) and over the crossings (the
crossings record).

pgood is not held low through that return. The power-good comparator decides against vref,
which rises with vin, so for a few microseconds it reads a partly charged output as good. The
power-cycle bench prints the highest pgood after the return while vout is under 90% of its
level (pgood_early_v, below the falling threshold of pgood's window at every corner): 0.94,
1.17 and 0.003 V at 10 mA (tt, ss_cold, ff_hot) and at most 0.35 V at 1 mA. No row judges it.

A slow fall is not covered. Until the reverse current lifts vout above vin by the trip point
across the array's resistance, the block does not see it. The design review's stand-in deck
put that at about 13 mA at tt, and a fall over a millisecond at no load streamed about 1.7 mA
back into vin for 400 us. No bench of ours runs that case.

Bulk-gain codes
---------------

.. list-table::
   :header-rows: 1

   * - trim1 trim0
     - rs1 (units)
     - k at tt
     - best at
   * - 00
     - 30
     - 0.475
     - ss_cold
   * - 01
     - 21
     - 0.623
     - tt at 125 C and ss at 1.75 V (crossings)
   * - 10
     - 15
     - 0.785
     - tt
   * - 11
     - 10
     - 0.999
     - ff_hot

The codes step by about 1.27. Over the 47 crossings of the ranges (``make crossings`` on the
extracted blocks, recorded in the crossings record) the closed loop's optimum moves from 0.431
at ss, 1.95 V and 125 C to 1.141 at ff, 1.75 V and -40 C, while the codes' own k moves with the
resistor corner from 0.448 (code 0) to 1.082 (code 3). The best code gains at least 17.0 dB at
every crossing, and the PSR is -58.5 dB at worst (ff, 1.75 V, 125 C).

Electrical characteristics
--------------------------

The light-load PSR comes from ``signoff sim`` of the psr bench at ff_hot with 20 uA on the same
commit. Every other figure is from the run named at the top.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Typical (tt)
     - Worst corner
     - Limit
   * - PSR at 200 kHz, best code
     - 1.8 V, 10 mA, worse ESR end
     - -65.3 dB (code 2)
     - -65.3 dB (tt); -66.7 dB (ss_cold, code 0), -68.2 dB (ff_hot, code 3)
     - -40 dB
   * - PSR with the bulk path off
     - same
     - -46.1 dB
     - -40.5 dB (ff_hot)
     -
   * - PSR improvement
     - same
     - 19.1 dB
     - 17.7 dB (ss_cold); 18.9 dB over 30 mismatch samples at tt
     - 10 dB
   * - PSR at 1 MHz
     - code chosen at 200 kHz
     - -58.6 dB
     - -58.6 dB (tt)
     - -30 dB (stretch)
   * - PSR at light load
     - 1.8 V, 20 uA, ff_hot
     -
     - -81.0 dB at code 3, -86.4 dB at code 1, -78.3 dB with the bulk path off
     -
   * - Output voltage
     - 1.75 V, 10 mA, 30 mismatch samples
     - 1.485 to 1.527 V
     - 1.484 to 1.527 V (ss_cold), 1.486 to 1.528 V (ff_hot)
     - 1.455 to 1.545 V
   * - Output voltage, no load
     - no load and 10 uA, settled from 1.5 V
     - 1.507 V
     - 1.505 V (ss_cold) to 1.515 V (ff_hot)
     - 1.455 to 1.545 V (our own)
   * - Line regulation
     - 1.75 to 1.95 V, 10 mA
     - 0.93 mV
     - 1.89 mV (ff_hot)
     -
   * - Line transient
     - 1.95 to 1.75 V and back in 1 us, every code, 10 and 0.1 mA
     - 0.96 mV excursion
     - 1.79 mV excursion, 1.1 us to settle within 1 mV (ff_hot)
     -
   * - Forward bias in the line transient
     - same
     - 0.138 V
     - 0.138 V (tt)
     - 0.25 V
   * - Load step
     - 0.1 to 10 mA and back in 1 us
     - 5.8 mV dip, 3.2 us to 1 mV
     - 8.8 mV dip, 7.8 us to 1 mV (ff_hot)
     - 15 mV, 30 us (our own)
   * - Test sink step
     - code 0 to 7 and back, 1 mA external
     - 3.9 mV dip, 0.74 us to 1 mV
     - 6.0 mV dip, 1.6 us to 1 mV (ff_hot)
     - 10 mV, 5 us (our own)
   * - Phase margin
     - 0.1 and 10 mA, 10 and 100 mOhm, every code and bulk off
     - 68.0 deg
     - 65.2 deg (ss_cold, 10 mA, 10 mOhm)
     - 45 deg
   * - Loop crossing
     - 10 mA, 10 mOhm
     - 567 kHz
     - 356 kHz (ff_hot) to 675 kHz (ss_cold)
     -
   * - Start-up to 2%
     - 10 us ramp, 150 Ohm and 15 kOhm
     - 66.6 us
     - 74.5 us (ff_hot)
     - 250 us
   * - Peak supply current during start-up
     - same
     - 44.3 mA
     - 49.9 mA (ss_cold)
     - 80 mA (our own)
   * - Current limit
     - output pulled down to 1.2 V
     - 27.3 mA
     - 24.8 mA (ff_hot) to 29.4 mA (ss_cold)
     - at least 20 mA (our own)
   * - Short-circuit current
     - output through 0.5 Ohm
     - 45.9 mA
     - 41.1 mA (ff_hot) to 49.0 mA (ss_cold)
     - 20 to 80 mA (our own)
   * - Output noise, 10 Hz to 100 kHz
     - 10 mA, worst code, quiet supply and reference
     - 79.0 uVrms
     - 85.9 uVrms (ff_hot)
     - 100 uVrms (our own, simulated)
   * - Output noise, 10 Hz to 100 kHz
     - 0.1 mA, same
     - 68.0 uVrms
     - 68.0 uVrms (tt); 61.4 uVrms (ff_hot)
     - 100 uVrms (our own, simulated)
   * - Output noise density
     - 10 mA, at 1 kHz and 100 kHz
     - 688 and 161 nV/rtHz
     - 720 and 183 nV/rtHz (ff_hot)
     -
   * - Output noise, 10 Hz to 1 MHz
     - 10 mA
     - 141 uVrms
     - 126 (ss_cold) to 141 uVrms (tt)
     -
   * - Quiescent current
     - no load, sink off, with the 5 uA bias
     - 74.4 uA
     - 117.5 uA (ff_hot)
     - 140 uA
   * - Driver current
     - 10 mA out
     - 78.6 uA
     - 83.4 uA (ss_cold)
     - 300 uA (budget)
   * - Well offset below vin
     - 10 mA
     - 64.3 mV
     - 63.1 to 65.1 mV
     - 50 to 110 mV (budget)
   * - Bulk amplifier output resistance
     - 200 kHz
     - 2.39 kOhm
     - 2.63 kOhm (ss_cold)
     - 3 kOhm (budget)
   * - Bulk amplifier phase
     - 200 kHz, every code, into the drawn well
     - -1.1 deg
     - -1.8 deg (ss_cold)
     - 3 deg (budget)
   * - Bulk amplifier current
     -
     - 34.8 uA
     - 37.7 uA (ff_hot)
     - 40 uA (budget)
   * - Sink current, code 7
     - vout 1.5 V
     - 8.76 mA
     - 8.44 to 9.21 mA; 8.30 to 9.27 mA over 30 mismatch samples at tt
     - 7.4 to 10.1 mA
   * - pgood trip, rising and falling
     - at pg_tap, vref 0.6 V
     - 0.607 and 0.592 V
     - hysteresis 12.3 to 16.6 mV; 11.5 to 17.3 mV over 30 mismatch samples at each corner
     - 9.7 to 19.4 mV

Every row of the sign-off
-------------------------

The table below holds every row of the specification and every row of our own in
``signoff/ferrule.toml``, with the worst value at each corner over the row's loads, ESR ends,
supplies and mismatch samples. A row with both bounds, or with mismatch samples, shows its
range. Source says what the bench simulates: the extracted blocks, one kit device, the model
beside the extracted blocks, or the decoder (in Icarus, or routed by OpenROAD). The rows come
from ``signoff run signoff/ferrule.toml`` on commit ccc0043, in the bench named in the last
column. Stretch rows gate nothing.

.. include:: datasheet_rows.rst

The drawn blocks' own rows, from ``signoff run signoff/core.toml`` in the same run, each on one
block alone. That run also passes Magic's DRC and netgen's LVS on all ten blocks.

.. include:: datasheet_core_rows.rst

Crossings and mismatch
----------------------

``make crossings`` runs the block benches, the psr bench and the envelope's benches (no load,
short, limit loop, start-up, brown-out, power-down and power cycle) at 47 crossings of the
ranges, on the extracted blocks, outside CI (crossings record, run on the circuits and benches
of commit ccc0043). Over the grid:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Limit
   * - PSR at 200 kHz, best code, 10 mA, the crossing's own supply
     - -58.4 dB
     - ff, 1.75 V, 125 C
     - -40 dB
   * - PSR improvement from the bulk path
     - 17.0 dB
     - ff, 1.75 V, -40 C
     - 10 dB (14 dB aimed)
   * - Bulk amplifier output resistance
     - 2.90 kOhm
     - ss, 1.75 V, 125 C
     - 3 kOhm (budget)
   * - Bulk amplifier phase at 200 kHz
     - -2.81 deg
     - ss, 1.75 V, 125 C
     - 3 deg (budget)
   * - Driver current at 10 mA
     - 102.5 uA
     - ff, 1.75 V, -40 C
     - 300 uA (budget)
   * - Pass finger VSD above Vdsat
     - 0.071 V
     - fs, 1.75 V, 125 C
     - 0.05 V
   * - Output with no load and with 10 uA
     - 1.5053 to 1.5257 V
     - ss, 1.75 V, -40 C and fs, 1.95 V, 125 C
     - 1.455 to 1.545 V
   * - Short-circuit current
     - 36.1 to 62.3 mA
     - ss, 1.95 V, 125 C and sf, 1.75 V, -40 C
     - 20 to 80 mA
   * - Current limit at 1.2 V out
     - 24.5 mA
     - fs, 1.95 V, 125 C
     - at least 20 mA
   * - Peak supply current during start-up
     - 61.8 mA
     - sf, 1.75 V, -40 C, 150 Ohm
     - 80 mA
   * - Start-up settling to 2%
     - 77.1 us
     - fs, 1.75 V, 125 C, 150 Ohm
     - 250 us
   * - Phase margin of the limit's loop into the short
     - 79.2 deg
     - ss, 1.95 V, 125 C, passives low
     - 45 deg
   * - Drain-to-well forward bias, brown-out, power-down and power cycle
     - 0.195 V
     - fs, 1.75 V, 125 C, power cycle at 1 mA
     - 0.25 V
   * - Source-to-well forward bias, brown-out, power-down and power cycle
     - 0.189 V
     - ff, 1.8 V, -40 C, brown-out at 10 mA
     - 0.25 V
   * - Supply current as the output recovers from the brown-out
     - 67.3 mA
     - tt, 1.95 V, -40 C, 1 mA
     - 80 mA
   * - Settling to 2% after the power cycle
     - 67.0 us
     - fs, 1.75 V, 125 C, 10 mA
     - 250 us
   * - Error amplifier input pair VSD above Vdsat
     - 0.042 V (missed)
     - fs, 1.75 V, 125 C
     - 0.1 V
   * - Pass finger gds / gmbs
     - 0.358 (missed at five ss crossings)
     - ss, 1.95 V, 125 C
     - 0.43 to 1.10

The two misses are our own rows and stay in the pending list with their attempts. At fs, 1.75 V
and 125 C the error amplifier still has a gain of 12 and an error at fb of -0.14 mV, and every
fix tried for its pair costs phase margin at ss_cold. The pass finger's own gds / gmbs reads
below the closed loop's optimum, which the psr bench puts between 0.431 and 1.141 over the grid,
and the best code gains at least 17.0 dB at every crossing.

Mismatch rows use 30 samples with fixed seeds. The output at 1.75 V and 10 mA stays within
1.4843 to 1.5278 V over tt, ss_cold and ff_hot, the bulk path gains at least 18.9 dB at tt, the
power-good comparator falls at 0.5876 V or above and rises at 0.6147 V or below with 11.5 to
17.3 mV of hysteresis over the three corners, and the sink at code 7 gives 8.30 to 9.27 mA. The
table of rows above has each of them. The output's range of 30 samples is wider than in the run
of commit 105eaec (1.489 to 1.510 V), but not because of the drawing. Over 90 samples at tt
(three seeds, ``signoff sim`` of the accuracy bench on commit 6f534f3) the output's standard
deviation is 7.7 mV on the schematics and 8.3 mV on the extracted blocks. The extremes of 30
samples move by several millivolts once the netlist's order gives each device another draw. Outside CI, 30 samples of the short bench at ff, 1.75 V,
-40 C and at fs, 1.75 V, 125 C (``signoff sim`` of benches/crossings.toml on commit 105eaec)
gave 34.8 to 65.2 mA into the short and 22.5 to 32.7 mA at 1.2 V out.

Behavioural model
-----------------

``model/ferrule.va`` is a linear Verilog-A model of the regulator at 10 mA, compiled with
OpenVAF. It holds the error amplifier's gain, pole and supply feedthrough, the driver's gain and
pole, the pass array's gm, gds and gmbs with a capacitance beside each, one gain and pole for
each bulk code, and the divider. The ``model`` bench fits it at each corner from the ea, driver
and bulk decks, then runs the psr deck on the model and on the transistors. Its largest PSR
difference at 200 kHz over the four codes and the bulk path off is 0.89, 0.97 and 0.49 dB at tt, ss_cold
and ff_hot, against 3 dB. The bench also prints the ratio of each fitted code's gain to the code
below it, 1.235 to 1.330 over the three corners, and a planted slip of one rs1 tap in the layout
script shows there (two codes fall within 5% of each other).

.. image:: model_tt.png

At the best code the output ripple is what is left of a cancellation, so a few percent of
error in the uncancelled current, 0.3 to 0.6 dB with the bulk path off, grows to 1 to 2 dB.
Away from 200 kHz the model is only indicative, because it leaves out the high-pass of the bulk
amplifier's input and the poles above 1 MHz. ``make model CORNER=ss`` writes the fitted
parameters of a corner, doc/model_tt.txt for tt.

Test mode
---------

The decoder shifts test_data into a 20-bit register on each rising test_clk while test_load is
low, the 16-bit key 0xD3A4 first (bit 15 leading) and then {bulk_off, sink2, sink1, sink0}. A
rising test_clk with test_load high loads the payload if the upper 16 bits equal the key, and
clears it otherwise. rst_n low clears everything. The key has no period shorter than 16 bits, so
a stuck or cycling data pin cannot unlock it. For example, entering the bulk-off mode takes the
bits 1101 0011 1010 0100 1000 and a load strobe. The sink steps 1.25 mA a code, and the external
load should be 1 mA or less while it runs, so the pass current stays within 10 mA.

.. list-table::
   :header-rows: 1

   * - Decoder pin
     - Direction
     - Description
   * - rst_n
     - input
     - asynchronous clear, active low
   * - test_clk
     - input
     - tester strobe, up to 50 MHz
   * - test_data
     - input
     - serial key and payload
   * - test_load
     - input
     - high on the strobe that loads or clears the payload
   * - bulk_off
     - output
     - to the macro's bulk_off pin
   * - sink[2:0]
     - output
     - to the macro's sink2 to sink0 pins

The decoder is hardened on sky130hd by the stock OpenROAD flow (``make flow``), with a 20 ns
test clock, input and output delays of 4 ns, the ss, 1.60 V, -40 C and ff, 1.95 V, -40 C
libraries and a 5% derate at both. In the run above the routed decoder has 0 DRC and
antenna violations, a worst setup slack of 9.54 ns and a worst hold slack of
0.231 ns over both corners. The flow's own LVS step is left out, because KLayout stops
on the platform's cell netlist as installed. The self-checking testbench and the reset test in
Icarus report no failure and no unknown output after reset.

Drawn blocks
------------

.. image:: blocks.png

The picture holds the ten blocks at one scale, in rows from the top: the bulk amplifier and
the pass array, the sink and the power-good comparator, the reverse blocking, the current
limit, the minimum load, the error amplifier and the driver, and the divider.

Every block is drawn by a script of its own under layout/, on drawing primitives that the
scripts share, and judged alone by ``signoff run signoff/core.toml``: Magic's DRC, netgen's
LVS, a capacitance-only extraction and one row on each block. ``make extract`` merges the
parallel fingers of each extracted netlist, and every bench of the sign-off simulates those
ten netlists. In ``make test`` on commit ccc0043 all ten blocks are DRC and LVS clean and
meet their rows (the table of rows above). The blocks take these areas, as drawn, before the
macro is assembled:

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Matching drawn
   * - ferrule_ea
     - 66.7 x 16.6 um
     - 1,105 um2
     - input pair common-centroid with dummies in a well at the tail, mirror load common-centroid
   * - ferrule_driver
     - 19.4 x 20.6 um
     - 399 um2
     - replica drawn as one pass finger, beside its lvt cascode
   * - ferrule_pass
     - 57.2 x 68.4 um
     - 3,912 um2
     - 100 fingers in one well ringed by its tap, dummies at both ends, 13 um buses and
       4.9 um columns on met3 and met4 for 66 mA at 125 C
   * - ferrule_bulk_amp
     - 252.9 x 87.4 um
     - 22,105 um2
     - unit resistors interleaved with dummies, 1 : 24 mirror common-centroid, 50 x 50 um MIM
   * - ferrule_divider
     - 128.9 x 10.1 um
     - 1,295 um2
     - 100 unit res_high_po, the lower leg split at both ends of the upper, dummies at the ends
   * - ferrule_sink
     - 156.4 x 45.3 um
     - 7,082 um2
     - binary segments interleaved 2 1 2 0 2 1 2, 3 um met3 buses for 8.75 mA
   * - ferrule_minload
     - 80.2 x 28.5 um
     - 2,281 um2
     - leaking pass finger in the pass well's geometry, 150 sink units in six rows of 25 around
       the diode
   * - ferrule_limit
     - 84.2 x 41.4 um
     - 3,484 um2
     - sense finger, 55 mirror units in rows of 18, 19 and 18 around the comparison device
   * - ferrule_pgood
     - 154.7 x 25.4 um
     - 3,926 um2
     - input pair common-centroid in a well at its tail, mirror units interleaved by pairs
   * - ferrule_reverse
     - 207.5 x 19.1 um
     - 3,963 um2
     - one row of regions under its channel, the sensing pfets in wells at their own sources
   * - Sum
     -
     - 49,552 um2
     -

The drawn blocks moved a few figures against their schematics. The phase margin fell by 3 to
6 degrees, mostly through the error amplifier's mirror node and tail, the PSR at 200 kHz at
ff_hot rose by 1.2 dB, mostly through the pass array's well, and the power-good output rose to
0.146 V during the supply ramp through 5 fF of drawn coupling. The design review's table of
the drawn blocks gives each shift and its cause.

Hard macro
----------

.. image:: macro.png

The macro is one cell, ``ferrule``, 273.5 by 279.6 um (0.076 mm2, 0.98 wide to 1 high), in
which the ten drawn blocks take 65% of the area. layout/ferrule.py places them unchanged and
joins them with met4 columns and met5 trunks at coordinates that it works out from each
block's port tracks, and writes the abstract, build/layout/ferrule.lef (CLASS BLOCK, every
pin on met4, every layer obstructed over the rest of the outline). From the south edge up it
holds the power-good comparator, the sink beside the minimum load, the current limit, the
pass array and the error amplifier with the driver turned over above it, the reverse blocking
across the top of that row, and the bulk amplifier across the top. The reverse block's gate,
well and drive tracks lie over the pass array's gate spine, the bulk amplifier's output and
the driver, so each of them is a straight column. The divider stands at the east edge with its taps facing the
amplifier.

vin comes from its pin up a 12.5 um strap of met4 and met5 at the west edge to a 17.5 um met5
trunk over the pass array's source bus, and vout leaves the drain bus down an 11 um column of
met4 and met5 to its pin, through the sink's drain bar. Every trunk that crosses that column
below the pass array runs on met3. Both supplies are drawn for 66 mA, above the highest
short-circuit current of the crossings (62.3 mA), at the technology LEF's average density
scaled from Tj 90 C to 125 C by Black's equation (the note "The output path's metal at 125 C"),
and the script refuses a supply strap or cut field that carries less. The amplifier's output rises
6 um straight into the driver above it. fb, vref and the divider's pgood tap run in the
channel east of the amplifier and down beside the divider, away from vin and vout, and the
test sink's ground return has a strap of its own to the vss pin.

Every pin sits on met4 at the south edge, 2 um deep, in the schematic's port order from west
to east:

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Edge
     - From x (um)
     - Width (um)
   * - vin
     - met4
     - south
     - 1.5
     - 12.5
   * - vss
     - met4
     - south
     - 40.0
     - 10
   * - vout
     - met4
     - south
     - 105.0
     - 11
   * - vref
     - met4
     - south
     - 124.5
     - 1
   * - ibias
     - met4
     - south
     - 131.2
     - 1
   * - trim0
     - met4
     - south
     - 133.5
     - 1
   * - trim1
     - met4
     - south
     - 135.8
     - 1
   * - bulk_off
     - met4
     - south
     - 138.1
     - 1
   * - sink0
     - met4
     - south
     - 149.5
     - 1
   * - sink1
     - met4
     - south
     - 155.5
     - 1
   * - sink2
     - met4
     - south
     - 161.5
     - 1
   * - pgood
     - met4
     - south
     - 240.5
     - 1

``signoff run signoff/macro.toml`` checks the cell whole: Magic's DRC, netgen's LVS against
cells/ferrule.spice with its ten blocks, the LEF against the layout, and a capacitance-only
extraction of the whole cell, whose merged netlist the macro's benches simulate. The loop
bench breaks the loop at the amplifier's input gates inside that netlist, and a planted slip
(the amplifier's inputs swapped in the top's wiring) is refused by LVS. In ``make test`` on
commit ccc0043 the cell passes all of them, with these rows:

.. include:: datasheet_macro_rows.rst

The wiring between the blocks moves the main figures little. The table gives each figure on
the whole macro against the same bench on the leaf blocks, in the same run. The phase margin
on the leaf blocks is the one with the loop broken at the amplifier's input gates as well
(row phase_margin_gates), which reads about 1.4 degrees above the locked row's break at the
amplifier's port. The note "Wiring between the blocks" gives the nets behind each shift.

.. include:: datasheet_macro_cost.rst

Typical curves
--------------

The curves come from ``make plots`` (doc/plots.py), which runs the benches of the sign-off
configuration on the extracted blocks. The curves below, other than the brown-out's, and the
model's plot were made on the circuits, benches and model of commit 6f534f3, before the reverse
blocking was added, and were not drawn again. The brown-out's curves and the pictures of the
drawn blocks and of the macro were made on commit ccc0043 by the same script's parts
(doc/plots.py's brown-out, and ``klayout -zz -r layout/blocks.py -rd png=doc/blocks.png -rd
macro_png=doc/macro.png``).

.. image:: psr.png

Supply rejection of each code and with the bulk path off, at the three corners. The best
code's notch lies between 100 and 200 kHz, and above 1 MHz the output capacitor and its ESR
set the rejection whatever the code.

.. image:: loop.png

.. image:: startup.png

During start-up the supply current peaks at 44 mA at tt at the end of the 10 us ramp, while the
output is still low, then holds near 30 mA, so the output rises at about 20 to 28 mV/us with
150 Ohm and 15 kOhm until the error amplifier takes over.

.. image:: load_response.png

The load response is overdamped at every corner. A step of the load moves the output by its
load regulation (about 0.6 mV/mA at tt, 0.9 mV/mA at ff_hot) without dipping past its new
level, and the step back to 0.1 mA settles more slowly because the pass device's
transconductance is low there.

.. image:: noise.png

Output noise at 10 mA, code 2 and with the bulk path off, at the three corners. Below about
50 kHz it is the flicker noise of the error amplifier's mirror load and input pair, times the
divider's gain of 2.5, and above that the white floor of the same devices and the divider. The
shaded band (10 Hz to 100 kHz) is the row's. The figures are simulated on the kit's typical
flicker coefficients, which no corner moves, and real flicker noise spreads from lot to lot
by a few dB. The note "Output noise" gives the analysis.

.. image:: line.png

In the line transient the well first follows the supply step by (1 + k) times, then returns to
its offset below vin as the bulk amplifier's coupling capacitor recharges. The output moves by
less than 1 mV at tt for every code.

.. image:: system_tt.png

The last plot is the whole-circuit run at tt: start-up with 20 mV of 200 kHz ripple on vin and
10 mA, a wrong key, the bulk path off and on again, the load dropping to 1 mA at 300 us, and
sink codes 1, 3 and 7 before a wrong key clears the test mode.
