Power-good hysteresis at the slow cold corner
=============================================

The comparator's hysteresis comes from one unit of its nfet mirror load, which moves from the
diode side to the mirror side when the output changes state. With ten units a side the ratio
stepped between 10/11 and 11/10. That gave 11.9 mV at the tap at tt but only 10.2 mV at
ss_cold, and 9.73 mV in the worst of 30 mismatch samples there, against a floor of 9.7 mV.

The step is a fixed ratio of currents, and the input pair turns it into a voltage through its
Id / gm. The pair runs in moderate inversion at about 0.5 uA a side, where gm / Id is 17 /V at
tt, 20 /V at ss_cold and 14.8 /V at ff_hot, so the hysteresis follows temperature much as kT/q
does. We cut the load to eight units a side, so the ratio steps between 8/9 and 9/8, and
narrowed the second-stage device from 21 to 17 units so that it still carries its load current
at the trip.

From signoff sim of the pgood bench on the changed cell, nominal and with 30 samples at each
corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Hysteresis, ten units
     - Hysteresis, eight units
     - Eight units, 30 samples
     - Trips, 30 samples
   * - tt
     - 11.9 mV
     - 14.5 mV
     - 13.8 to 15.3 mV
     - 0.5878 to 0.6134 V
   * - ss_cold
     - 10.2 mV
     - 12.4 mV
     - 11.8 to 13.2 mV
     - 0.5888 to 0.6124 V
   * - ff_hot
     - 13.7 mV
     - 16.7 mV
     - 16.0 to 17.4 mV
     - 0.5868 to 0.6143 V

Neither the comparator's current (3.5 uA at most) nor its decision time (1.7 us at most) grew.
The three mismatch rows of the comparator now run at ss_cold and ff_hot as well as at tt.
