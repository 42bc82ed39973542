Power-good pulse during the supply ramp
=======================================

The first whole-circuit run showed pgood at vin for about 1 us near 5 us, with vout still at
zero. At vin of 0.8 to 0.9 V the comparator's bias legs carry almost nothing, so the load of
the second stage cannot charge its node as fast as vin rises. The node stays below the
inverter's threshold and the output chain reads it as a good output.

We added a 6 x 6 um MIM capacitor from vin to that node, so it follows the ramp until the load
takes over. It carries no current in steady state. The highest pgood level in the first 8 us
of the ramp fell from 0.95 V to 0.04 V, the trip points moved by less than 1 mV, and the
decision time stayed under 2 us. The system bench now prints this level as pgood_ramp_v, held
to 0.6 V by its own row.
