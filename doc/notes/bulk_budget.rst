Bulk amplifier current and output resistance
============================================

With a 3 kOhm well load and a 1 : 23 mirror the bulk bench read 3.29 kOhm at ss_cold, where the
resistors are high, and 42 uA of supply current at ff_hot, against budgets of 3 kOhm and 40 uA.
The trim decode used L 0.15 um gates, which leak at ff and 125 C.

We cut the well load to 2.6 kOhm, went back to a 1 : 20 mirror (25 uA, 62 mV of offset), moved
the decode logic to L 0.35 um and scaled rs1 down by 20/23 so that the codes kept their gains.
The bench now reads 2.85 kOhm and 37.5 uA at worst over the three corners. The crossing at ss,
125 C and 1.75 V with high resistors still reads 3.09 kOhm and stays on the pending list.
That miss was closed when the well load was rebuilt from unit segments (note "Bulk codes over
the crossing grid"), after which the 47 crossings read 2.85 kOhm at worst.
