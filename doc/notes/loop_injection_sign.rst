Sign of the current injection
=============================

The first loop bench took ti as the ratio of the two currents leaving the injection node. That
is the wrong sign for Middlebrook's combination: a test loop with A = 10 and equal source and
load resistances, worked by hand, returns T = -61 instead of 5. On the regulator the error hid itself, because
the amplifier's input draws almost no current and ti is huge, but it would have shown at the
high-frequency end. The bench now measures i(y) flowing from the divider into the break and i(x)
flowing on into the amplifier, the convention that the loop measurement is tested against.
