Pass well capacitance of the drawn array
========================================

The first drawn pass array loads the bulk amplifier with 4.84 pF at 200 kHz and 10 mA
(core_pass bench, extracted, tt), where the schematic array gives 3.59 pF without its well
diode and the plan expected 3 to 4 pF in all. Of the 4.84 pF, 2.29 pF goes to vin and the rest
to quiet nodes (drain, gate, substrate).

Most of the difference is in the junction perimeters. The schematic finger gives ps 16.74 um
and pd 1.16 um, which leave out the gate edges, while the kit's BSIM4 cards use permod = 1 and
expect the gate edge inside ps and pd. Magic writes them that way, so the extracted array
carries the full sidewall of every source and drain. The shared diffusions of the drawn rows
(0.33 um between gates) do not make up for it. Magic also extracts the well's own area to the
substrate as a plain capacitor (0.30 pF for 2372 um2 of well) and adds about 0.12 pF of wiring.
Because Magic extracts it that way, the schematic array no longer holds a well diode (pd2nw),
which LVS would count as a device missing from the layout.

We kept the array as drawn and bound its well load in the core's own row at 6 pF, which keeps
the pole of the 3 kOhm bulk drive above 8.8 MHz, under 1.3 degrees at 200 kHz. The bulk
amplifier's own bench in the core loads it with 2.3 pF to vin and 2.5 pF to ground in kit MIM,
so its gain and phase are judged against the drawn well and not the schematic one. Note that
the MIM follows the capacitor corner while the well does not, so the stand-in is about 12%
heavier than the well at ss_cold and 12% lighter at ff_hot.
