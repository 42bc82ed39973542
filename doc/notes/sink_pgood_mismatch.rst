Sink and power-good spread over mismatch
========================================

The first 30-sample run at tt (``signoff sim signoff/ferrule.toml pgood sink --corner tt
--samples 30``) put the sink's code 7 at 7.29 to 9.56 mA against 7.4 to 10.1 mA, and the falling
pgood trip at the tap at 0.578 to 0.607 V, which is vout from 89.6% to 94.1% of 1.5 V.

In the sink the single diode finger (W 1.5, L 0.5) set most of the spread, because each segment
has 100 fingers and averages its own mismatch away. The copy of nbias and the pmos mirror added
about 2 to 3% each. We gave the diode four fingers at the same current density, the leg two
copies of the nbias diode (10 uA), and the pmos mirror 4 to 20 units, so the diode takes 50 uA.
The sink is only on in test mode, so the quiescent current does not move. Code 7 then spread
over 7.88 to 9.47 mA.

In the comparator the lvt input pair was 4 um wide at L 1 and carried about 0.5 uA. At W 16 and
L 2 the falling trip spread over 0.588 to 0.600 V (91.2% to 92.9% of vout), the rising trip over
0.600 to 0.612 V, and the hysteresis stayed within 11.0 to 12.5 mV (ten-unit mirror load, at tt).
Both are held by rows with 30 samples, which now run at ss_cold and ff_hot as well (note "Power-good
hysteresis at the slow cold corner").
