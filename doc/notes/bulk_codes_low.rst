Bulk codes below the fast corner's optimum
==========================================

The first code set put k at 0.45 to 0.9 of a guess from one pass finger, with rs1 of 16 to 31
units. On the closed loop the best code at tt was already the top one, and at ff, 125 C the
PSR kept falling past it (code 3 gave -52.6 dB against -37.2 dB with the bulk path off, about
0.83 of the optimum gain). At ff, -40 C and 1.75 V code 3 reached only 14.8 dB of improvement.

The cause is that the optimum k of the closed loop is gds / gmbs of the whole array, 0.46 at
ss_cold to 0.82 at ff_hot, and the first set was centred too low. We scaled rs1 down by about
1.4 so that the four codes step by 1.25 from 0.49 to 0.82. After that the best code is 1 at
ss_cold, 2 at tt and 3 at ff_hot, each with 20 dB or more of improvement.
