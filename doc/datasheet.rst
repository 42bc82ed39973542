ferrule datasheet
=================

ferrule regulates a 1.75 to 1.95 V input down to 1.5 V for loads of 0 to 10 mA, into an external
1 uF capacitor with 10 to 100 mOhm ESR. A bulk-driven pfet_01v8 pass array cancels the supply
ripple that reaches the output through its own output conductance. Every figure here comes from
``signoff run signoff/ferrule.toml``, run by ``make test`` on a clean clone of commit 3735d0c
(2026-12-24), on the schematic netlists
with estimated wire loads, unless it names another run. No figure comes from an extracted layout.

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
     - high while vout is above about 93% of 1.5 V
   * - bulk_off, sink0 to sink2
     - input
     - from the test-mode decoder; low in the field

Operation
---------

The error amplifier compares vref with 0.4 vout from the divider and drives an NMOS common-source
stage. Its load is a replica of one pass finger, diode-connected in a well of its own at vin, so
the pass gate follows vin and the array mirrors the replica current about 40 to 85 times.

The bulk amplifier senses vin through a 5 pF MIM capacitor. Its input transistor takes a signal
current of vin / rs1 out of a node that feeds a 1 : 20 degenerated mirror, and the mirror's
output sinks 25 uA through a 2.6 kOhm well load. As vin rises the mirror sinks less, so the well
moves by (1 + k) times the ripple, with k = 20 rb / rs1 scaled by the share f, about 0.6, that the input transistor's own 1 / gm leaves.
The cancellation is complete when k equals gds / gmbs of the array. The well sits about 62 mV
below vin, which forward-biases the pass sources by that much and no more.

Bulk-gain codes
---------------

.. list-table::
   :header-rows: 1

   * - trim1 trim0
     - rs1
     - k at tt
     - best at
   * - 00
     - 69 kOhm
     - 0.49
     - ss at 125 C (a crossing)
   * - 01
     - 56 kOhm
     - 0.59
     - ss_cold
   * - 10
     - 44 kOhm
     - 0.70
     - tt
   * - 11
     - 36 kOhm
     - 0.82
     - ff_hot

The optimum k of the array (pass bench, gds / gmbs at 10 mA and 300 mV) is 0.46 at ss_cold,
0.61 at tt and 0.82 at ff_hot, a spread of 1.8 to 1 that the codes cover. The crossings of the
ranges (``make crossings``, recorded in the crossings record) spread it from 0.41 at ss and
125 C to 0.98 at ff, -40 C and 1.75 V, which is wider than the codes. PSR still meets -40 dB
with 11.9 dB of improvement there.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Typical (tt)
     - Worst corner
     - Limit
   * - PSR at 200 kHz, best code
     - 1.8 V, 10 mA, worse ESR end
     - -76.6 dB (code 2)
     - -56.9 dB (ff_hot, code 3)
     - -40 dB
   * - PSR with the bulk path off
     - same
     - -39.5 dB
     - -36.6 dB (ff_hot)
     -
   * - PSR improvement
     - same
     - 37.1 dB
     - 20.4 dB (ff_hot)
     - 10 dB
   * - PSR at 1 MHz
     - code chosen at 200 kHz
     - -62.2 dB
     - -61.9 dB (ss_cold)
     - -30 dB (stretch)
   * - Output voltage
     - 1.75 V, 10 mA, 30 mismatch samples
     - 1.491 V
     - 1.474 to 1.507 V
     - 1.455 to 1.545 V
   * - Phase margin
     - 0.1 and 10 mA, 10 and 100 mOhm, every code and bulk off
     - 86.7 deg
     - 83.0 deg (ss_cold, 10 mA, 10 mOhm)
     - 45 deg
   * - Loop crossing
     - 10 mA
     - 200 kHz
     -
     -
   * - Start-up to 2%
     - 10 us ramp, 150 Ohm and 15 kOhm
     - 27 us
     - 55 us (ff_hot)
     - 250 us
   * - Quiescent current
     - no load, sink off, with the 5 uA bias
     - 64.4 uA
     -
     - 140 uA
   * - Driver current
     - 10 mA out
     - 214 uA
     - 243 uA (ss_cold)
     - 300 uA (budget)
   * - Well offset below vin
     - 10 mA
     - 62 mV
     - 61 to 62 mV
     - 50 to 110 mV (budget)
   * - Bulk amplifier output resistance
     - 200 kHz
     - 2.6 kOhm
     - 2.85 kOhm (ss_cold)
     - 3 kOhm (budget)
   * - Bulk amplifier current
     -
     - 34 uA
     - 37.5 uA (ff_hot)
     - 40 uA (budget)
   * - Sink current, code 7
     - vout 1.5 V
     - 8.78 mA
     - 9.23 mA (ff_hot)
     - 7.4 to 10.1 mA
   * - pgood trip, rising and falling
     - at pg_tap, vref 0.6 V
     - 0.606 and 0.593 V
     - hysteresis 11.4 to 15.4 mV
     - 9.7 to 19.4 mV

Test mode
---------

The decoder shifts test_data into a 20-bit register on each rising test_clk while test_load is
low, the 16-bit key 0xD3A4 first (bit 15 leading) and then {bulk_off, sink2, sink1, sink0}. A
rising test_clk with test_load high loads the payload if the upper 16 bits equal the key, and
clears it otherwise. rst_n low clears everything. The key has no period shorter than 16 bits, so
a stuck or cycling data pin cannot unlock it. For example, entering the bulk-off mode takes the
bits 1101 0011 1010 0100 1000 and a load strobe. The sink steps 1.25 mA a code, and the external
load should be 1 mA or less while it runs, so the pass current stays within 10 mA.

Typical curves
--------------

.. image:: psr_tt.png

.. image:: loop_tt.png

.. image:: system_tt.png

The last plot is the whole-circuit run at tt (``make plots``): start-up with 20 mV of 200 kHz
ripple on vin and 10 mA, a wrong key, the bulk path off and on again, the load dropping to 1 mA
at 300 us, and sink codes 1, 3 and 7 before a wrong key clears the test mode.
