Merged fingers in the extracted netlists
========================================

Once all nine blocks were drawn, Magic's extraction gave every finger a transistor of its own.
The pass array became 408 instances where its schematic had 102, the test sink 851 where it had
a few dozen lines with m = 100, and the minimum load and the current limit another 257. The
first sign-off run on these netlists took 48 minutes for its rows alone, and the line bench
(eight transients of 220 us at every corner) stopped at signoff's 30-minute time-out, so its
forward-bias row was not measured.

Fingers that share their gate, bulk, model, width and length and sit between the same two nets
are one device to the circuit. ``make extract`` now takes Magic's netlists from
``signoff extract`` and writes them again with each such group as one instance with m and mult
set to its count (ferrule/merge.py, tested in tests/test_merge.py). m multiplies the
instance, and mult enters the kit's mismatch terms, which divide the threshold spread by the
square root of l w mult, so a draw has the spread of the average of the fingers, as the
schematics' own m and mult have. Junction areas and perimeters are averaged after each
finger is turned to the group's drain, so their sums stay as Magic drew them, and every
capacitor of the extraction is kept. Both configurations simulate these netlists
(``extracted`` in the blocks' shared settings), and signoff matches them against the
schematics. The blocks' own configuration keeps Magic's netlists as they are.

The merged netlists are 2,080 transistors shorter. On the PSR bench at tt the figures agree
with Magic's netlists to 0.0001 dB, and the forward bias to 0.1 uV. The line bench's
eight transients fell from about 28 minutes to under 2 minutes at one corner.

One difference remains in the mismatch runs. Magic's netlist gives every finger a draw of its
own, while a merged instance takes one draw scaled to its count. The two have the same spread
of the group's mean, but not of how the current divides inside the group, which no row reads.
