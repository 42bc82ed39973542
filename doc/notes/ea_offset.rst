Error amplifier offset
======================

The first error amplifier used a 20 um lvt pair at L 1 um and an nfet mirror load of
4 / 0.5 um. The accuracy bench (30 mismatch samples at tt and 1.75 V) gave a sigma of 17 mV at
vout, and 2 of 30 samples fell below 1.455 V. The error at fb ran from -23 to +10 mV, while the
divider ratio moved by only 0.35%.

The short load ran in weak inversion with a transconductance close to the pair's, so its
threshold mismatch reached the input almost unscaled. We moved the load to 4 / 2 um (strong
inversion) and widened the pair to 40 um. The sigma at vout fell to 7.6 mV, with every sample
between 1.474 and 1.507 V, and the phase margin stayed at 83 degrees or more.

Note that sign-off runs ngspice in the kit's HSPICE compatibility mode, which draws mismatch
differently from a plain run. The same seed gave 1.446 V under sign-off and 1.489 V by hand,
so mismatch is only judged through ``signoff sim``.
