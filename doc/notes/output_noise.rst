Output noise
============

The output noise of ferrule is the error amplifier's input noise times the divider's gain of 2.5,
plus the divider's own thermal noise. Everything after the amplifier (driver, pass array, bulk
amplifier) sits inside the loop behind a gain of about 40 dB and adds little below the loop's
crossing near 500 kHz.

Where it comes from
-------------------

We split the noise at tt and 10 mA into its sources with one ``noise`` point at 1 kHz and one at
100 kHz and ngspice's list of every device's share, in a scratch copy of the noise bench's
deck on the drawn blocks of commit 301ed23, whose circuits are those of 6f534f3, at the best
code. It is not a row. The densities at the output are:

.. list-table::
   :header-rows: 1

   * - Source
     - 1 kHz
     - 100 kHz
   * - Mirror load of the error amplifier, both devices
     - 661 nV/rtHz
     - 135 nV/rtHz
   * - Input pair of the error amplifier, both devices
     - 180 nV/rtHz
     - 63 nV/rtHz
   * - Divider, 100 units of res_high_po
     - 61 nV/rtHz
     - 61 nV/rtHz
   * - Everything else
     - 18 nV/rtHz
     - 4 nV/rtHz
   * - Output
     - 688 nV/rtHz
     - 161 nV/rtHz

The mirror load dominates, and mostly by its flicker noise. Its two NMOS devices (W 8, L 4 um,
two fingers each) carry 4.6 uA each in moderate inversion, so their gm (62 uS) is above the
lvt pair's (54 uS), and the kit's NMOS flicker coefficient is about eight times its lvt PMOS
one. Referred to the amplifier's input, a load device adds its own noise current over the
pair's gm squared, and that came to 13.5 times the pair's own noise power at 1 kHz. At 100 kHz the flicker of the
load is still about as large as its thermal noise.

The divider gives a flat 61 nV/rtHz. With the loop holding fb at vref, the upper 60 units
(90 kOhm) appear at the output as their own 38.6 nV/rtHz, and the lower 40 units (60 kOhm) as
their 31.5 nV/rtHz times 1.5. Their root sum square is 61 nV/rtHz, which the simulation gives
to within 1%. The noise bench also checks that the kit's res_high_po makes thermal noise in
ngspice at all: one divider unit, set against an ideal 10 kOhm, gives the same 4kT over R
to within a part in 10^5 (row poly_resistor_noise), and its unit resistance (1.50 kOhm at tt)
matches the divider's sum.

The bulk path changes little. With the bulk amplifier on, its mirror and resistors add
noise to the well, which reaches the output through the pass array's gmbs and is then
suppressed by the loop. At 10 mA the codes and the bulk path off differ by under 0.1 uVrms. At
0.1 mA the loop is slower and the bulk path adds 1.7 uVrms at tt (68.0 against 66.3 uVrms),
most of it near 100 kHz.

The budget
----------

Flicker noise of a 1/f slope integrates as its density at 1 kHz squared times 1 kHz times
ln(f2/f1). From 10 Hz to 100 kHz that is ln(10^4) = 9.2. The white part at tt (the divider and
the thermal noise of the pair and the load) is about 130 nV/rtHz, which leaves 676 nV/rtHz of
flicker at 1 kHz and 65 uVrms from it alone. The kit's flicker exponents are 0.84 (nfet_01v8)
and 0.88 (pfet_01v8_lvt), a little flatter than 1/f, and the numerical integral of the flicker
part is 68 uVrms. The white part adds 41 uVrms over the band, for 79 uVrms in all, which is
what the bench gives at tt.

.. list-table:: Output noise, 10 Hz to 100 kHz, worst code (make test on commit 6f534f3)
   :header-rows: 1

   * - Load
     - tt
     - ss_cold
     - ff_hot
   * - 10 mA
     - 79.0 uVrms
     - 70.8 uVrms
     - 85.9 uVrms
   * - 0.1 mA
     - 68.0 uVrms
     - 63.2 uVrms
     - 61.4 uVrms

The kit's flicker coefficients are the same at every process corner and carry no mismatch, so
the corners move only kT and the operating points, and temperature moves the figure most. The
specification sets no noise limit, so the row is ours: 100 uVrms at 0.1 and 10 mA at every
corner, at the worst of the four codes (the trim is static) and with the bulk path off. That
is the simulated 85.9 uVrms at ff_hot plus 1.3 dB, and it catches a doubling of the noise
power. Real flicker noise varies from lot to lot by a few dB, which no bench here covers. At
ff_hot the flicker part is about 70 uVrms and the white part 49 uVrms, so 2 dB more flicker
power would take the output to about 101 uVrms. The datasheet therefore marks the figure as
simulated on the kit's typical flicker coefficients. The kit's res_high_po has no flicker
model either, so the divider's 10 uA adds no 1/f noise in simulation.

The band stops at 100 kHz, below the loop's crossing near 500 kHz, where the density stays
near its white floor. A load that samples the rail more widely sees more: from 10 Hz to
1 MHz the bench prints 141 uVrms at tt, 126 uVrms at ss_cold and 138 uVrms at ff_hot, as
figures that gate nothing.

The cheapest way down is a larger mirror load. We drew the load at 16 / 8 um (the same W/L at
four times the area) and ran every row at the three corners: the output noise fell to 47.7 to
62.8 uVrms, and the phase margin only from 59.8 to 58.6 degrees, but the PSR at 200 kHz at tt
rose from -65.3 to -63.0 dB, the bulk path's improvement at ss_cold fell from 17.7 to 14.2 dB,
and the model's error grew to 2.17 dB. The bulk path cancels the supply feedthrough of the
whole loop, the amplifier's included, and the larger mirror moved that feedthrough's phase at
200 kHz. Supply rejection is the macro's main figure and the specification has no noise row,
so we kept the load at 8 / 4 um.

The reference, the bias current and the supply are outside the macro. The bench holds them
noiseless (its 10 kOhm reference resistance and the bias source's 20 MOhm are noiseless
resistors), so the figure is the macro's own. A reference's noise reaches the output times
2.5 up to the loop's crossing, so a system adds 2.5 times the reference's noise in root sum
square (the 10 kOhm alone would add about 10 uVrms). Supply noise reaches the output through
the PSR curve of the datasheet. Inside the band the loop's gain sets it, not the bulk path:
about -46 dB from 10 Hz to 1 kHz, -50 dB at 10 kHz and -64 dB at 100 kHz at tt (the noise
review's scratch ac run of the noise bench's circuit on the schematic netlists, code 2). So
1 mVrms of supply noise near 1 kHz adds about 5 uVrms.

The bench
---------

The noise bench runs ngspice's ``.noise`` from 10 Hz to 1 MHz at 25 points a decade, on the
sparse solver, because KLU gives wrong noise. The integral over the band is taken from the
density in ferrule/noise.py, each interval as a power law. The bench also runs ``.noise``
over the band alone, and the measurement fails if ngspice's own integral there differs from
its own by more than 1% (they agree to 0.01%). The code counted as best is the one with the
lowest PSR at 200 kHz, found in the same run by the rule of the psr bench.
