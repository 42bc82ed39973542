# Crossings

`make crossings` runs each block's shortest bench once on the schematic at every crossing of
the specification's ranges, outside CI. It runs the configuration benches/crossings.toml with
the benches psr, pass, bulk, ea, driver, sink, pgood. The 47 crossings are five processes by three supplies (1.75, 1.8 and
1.95 V) by three temperatures (-40, 27 and 125 C), with resistors and capacitors high at ss
and low at ff, and two more with the passives set against the transistors. Our own block rows
and the specification's supply rejection rows are judged at each crossing's own supply. The
tables below are written by doc/crossings.py from that run, failures included.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Error amplifier tail VSD above its Vdsat at 1.75 V and 10 mA | at least 0.1 | 0.20547 | V | sf_1v75_m40 vdd=1.75 | 0.20547 | 0.70155 | met on the schematic |
| Driver current with 10 mA through the pass array | at most 300 | 102.58 | uA | ff_1v75_m40 | 53.016 | 102.58 | met on the schematic |
| Well below vin in steady state, pass array at 10 mA | at least 50, at most 110 | 53.144 | mV | ff_1v75_m40 | 53.144 | 78.671 | met on the schematic |
| Bulk amplifier output resistance at 200 kHz, into the pass well | at most 3 | 2.8526 | kOhm | ss_1v95_125 | 2.0087 | 2.8526 | met on the schematic |
| Phase of (vbulk - vin) / vin at 200 kHz, every code | at least -3, at most 3 | 1.7738 | deg | ff_1v95_m40 | -1.1134 | 1.7738 | met on the schematic |
| Bulk amplifier supply current | at most 40 | 37.738 | uA | ff_1v95_125 | 32.104 | 37.738 | met on the schematic |
| Test load sink at code 7, 8.75 mA within 15% | at least 7.4, at most 10.1 | 9.2143 | mA | ff_1v95_125 | 8.4387 | 9.2143 | met on the schematic |
| Test load sink leakage at code 0 | at most 1 | 0.012107 | uA | sf_1v95_125 | 9.6026e-05 | 0.012107 | met on the schematic |
| Comparator hysteresis at the divider tap, 1.5 to 3% of vout | at least 9.7, at most 19.4 | 10.212 | mV | sf_1v8_m40 | 10.212 | 13.834 | met on the schematic |
| Comparator supply current | at most 5 | 3.3463 | uA | ff_1v95_m40 | 3.2297 | 3.3463 | met on the schematic |
| Comparator decision for a 20 mV step | at most 10 | 2.0649 | us | sf_1v75_27 | 0.9851 | 2.0649 | met on the schematic |
| Pass finger VSD above its Vdsat at 10 mA with vout at 1.5 V, at the corner's supply | at least 0.05 | 0.070572 | V | fs_1v75_125 | 0.070572 | 0.33542 | met |
| Optimum bulk gain gds / gmbs of the pass array at 10 mA, within 10% of the codes' span, 0.475 to 0.999 on the bulk bench at tt. Past that the best code cancels less than it does midway between two codes | at least 0.43, at most 1.1 | 0.35808 |  | ss_1v95_125 | 0.35808 | 1.0075 | missed |
| Error amplifier input pair VSD above its Vdsat, worse side, at 1.75 V and 10 mA | at least 0.1 | 0.045062 | V | fs_1v75_125 vdd=1.75 | 0.045062 | 0.65893 | missed on the schematic |
| PSR at 200 kHz, 10 mA, worse ESR end, best bulk code, at the corner's own supply | at most -40 | -58.969 | dB | ff_1v75_125 | -83.34 | -58.969 | met on the schematic |
| PSR gained by the bulk path at 200 kHz, at the corner's own supply | at least 10 | 17.031 | dB | ff_1v75_m40 | 17.031 | 43.408 | met on the schematic |
| Largest source-to-bulk forward bias in the PSR bench | at most 0.25 | 0.079629 | V | ss_1v95_125 | 9.393e-09 | 0.079629 | met on the schematic |

## Bulk gain at each crossing

The optimum k is the gain (vbulk - vin) / vin that nulls the ripple at 200 kHz in the closed
loop. The psr bench reads each code's gain over the optimum as the real part of
1 - vout(code) / vout(off), since vout is linear in k and the bulk-off case is k = 0. The table
divides the best code's k from the bulk bench by that ratio. The gds / gmbs column is the pass
bench's estimate from one finger with the gate held, which reads below the closed loop's
optimum because the driver and the error amplifier add their own supply feedthrough.
PSR is the best code's at the worse ESR end, and the improvement is the smaller of the two ESR
ends. Rout and the phase are the bulk bench's, the phase the worst over the four codes.

| Crossing | Best code | PSR (dB) | Improvement (dB) | Optimum k | gds / gmbs | k of codes 0 to 3 | Rout (kOhm) | Phase (deg) |
|---|---|---|---|---|---|---|---|---|
| tt_1v75_m40 | 2 | -82.7 | 37.0 | 0.798 | 0.683 | 0.478, 0.631, 0.801, 1.028 | 2.33 | +0.64 |
| tt_1v75_27 | 2 | -71.6 | 26.4 | 0.748 | 0.646 | 0.472, 0.620, 0.781, 0.993 | 2.39 | +0.46 |
| tt_1v75_125 | 2 | -70.1 | 26.9 | 0.715 | 0.625 | 0.459, 0.597, 0.745, 0.935 | 2.53 | -0.23 |
| tt_1v8_m40 | 2 | -71.9 | 25.7 | 0.767 | 0.656 | 0.480, 0.635, 0.805, 1.033 | 2.33 | +0.65 |
| tt_1v8_27 | 2 | -65.1 | 19.3 | 0.709 | 0.610 | 0.475, 0.623, 0.785, 0.999 | 2.39 | +0.47 |
| tt_1v8_125 | 1 | -66.5 | 22.4 | 0.649 | 0.565 | 0.462, 0.601, 0.750, 0.942 | 2.53 | -0.21 |
| tt_1v95_m40 | 1 | -65.9 | 18.9 | 0.723 | 0.623 | 0.486, 0.642, 0.814, 1.046 | 2.33 | +0.68 |
| tt_1v95_27 | 1 | -72.7 | 25.8 | 0.662 | 0.571 | 0.481, 0.631, 0.795, 1.012 | 2.39 | +0.49 |
| tt_1v95_125 | 1 | -75.1 | 29.5 | 0.596 | 0.512 | 0.469, 0.610, 0.760, 0.955 | 2.53 | -0.17 |
| ss_1v75_m40 | 1 | -69.3 | 21.2 | 0.593 | 0.487 | 0.481, 0.639, 0.816, 1.057 | 2.63 | -0.53 |
| ss_1v75_27 | 1 | -65.6 | 18.0 | 0.562 | 0.468 | 0.474, 0.628, 0.796, 1.021 | 2.70 | -0.73 |
| ss_1v75_125 | 1 | -65.1 | 18.9 | 0.547 | 0.464 | 0.460, 0.604, 0.759, 0.962 | 2.85 | -1.11 |
| ss_1v8_m40 | 0 | -66.0 | 17.4 | 0.557 | 0.460 | 0.484, 0.644, 0.821, 1.063 | 2.63 | -0.52 |
| ss_1v8_27 | 0 | -69.3 | 20.9 | 0.520 | 0.433 | 0.478, 0.632, 0.802, 1.029 | 2.70 | -0.72 |
| ss_1v8_125 | 0 | -71.3 | 24.0 | 0.485 | 0.408 | 0.465, 0.610, 0.766, 0.971 | 2.85 | -1.09 |
| ss_1v95_m40 | 0 | -73.9 | 24.3 | 0.516 | 0.425 | 0.491, 0.652, 0.833, 1.079 | 2.63 | -0.48 |
| ss_1v95_27 | 0 | -75.1 | 25.7 | 0.476 | 0.393 | 0.486, 0.642, 0.814, 1.045 | 2.70 | -0.67 |
| ss_1v95_125 | 0 | -68.1 | 19.4 | 0.435 | 0.358 | 0.474, 0.621, 0.780, 0.989 | 2.85 | -1.04 |
| ff_1v75_m40 | 3 | -59.9 | 17.0 | 1.145 | 1.007 | 0.471, 0.617, 0.776, 0.985 | 2.01 | +1.75 |
| ff_1v75_27 | 3 | -62.1 | 19.7 | 1.058 | 0.939 | 0.465, 0.605, 0.755, 0.950 | 2.06 | +1.55 |
| ff_1v75_125 | 3 | -59.0 | 19.7 | 0.996 | 0.893 | 0.451, 0.582, 0.719, 0.892 | 2.18 | +1.18 |
| ff_1v8_m40 | 3 | -62.3 | 19.0 | 1.114 | 0.981 | 0.473, 0.620, 0.779, 0.989 | 2.01 | +1.75 |
| ff_1v8_27 | 3 | -66.8 | 23.9 | 1.018 | 0.902 | 0.467, 0.608, 0.759, 0.954 | 2.06 | +1.56 |
| ff_1v8_125 | 3 | -69.5 | 29.2 | 0.928 | 0.823 | 0.454, 0.585, 0.723, 0.897 | 2.18 | +1.19 |
| ff_1v95_m40 | 3 | -67.0 | 22.9 | 1.077 | 0.951 | 0.478, 0.626, 0.787, 1.001 | 2.01 | +1.77 |
| ff_1v95_27 | 3 | -81.2 | 37.3 | 0.976 | 0.863 | 0.472, 0.614, 0.767, 0.965 | 2.06 | +1.58 |
| ff_1v95_125 | 3 | -69.6 | 27.8 | 0.873 | 0.766 | 0.459, 0.592, 0.731, 0.908 | 2.18 | +1.22 |
| sf_1v75_m40 | 2 | -81.1 | 35.3 | 0.798 | 0.678 | 0.479, 0.634, 0.806, 1.037 | 2.33 | +0.63 |
| sf_1v75_27 | 2 | -70.1 | 24.3 | 0.744 | 0.640 | 0.474, 0.623, 0.786, 1.002 | 2.39 | +0.44 |
| sf_1v75_125 | 2 | -69.0 | 23.5 | 0.709 | 0.615 | 0.461, 0.602, 0.752, 0.946 | 2.53 | -0.28 |
| sf_1v8_m40 | 2 | -70.5 | 24.2 | 0.764 | 0.652 | 0.482, 0.638, 0.810, 1.042 | 2.33 | +0.64 |
| sf_1v8_27 | 1 | -65.7 | 19.3 | 0.702 | 0.605 | 0.477, 0.627, 0.791, 1.008 | 2.39 | +0.45 |
| sf_1v8_125 | 1 | -69.2 | 22.9 | 0.648 | 0.560 | 0.464, 0.605, 0.756, 0.952 | 2.53 | -0.26 |
| sf_1v95_m40 | 1 | -67.0 | 19.8 | 0.718 | 0.620 | 0.488, 0.645, 0.820, 1.055 | 2.33 | +0.66 |
| sf_1v95_27 | 1 | -74.9 | 27.7 | 0.657 | 0.567 | 0.482, 0.634, 0.800, 1.021 | 2.39 | +0.48 |
| sf_1v95_125 | 1 | -73.7 | 26.3 | 0.593 | 0.509 | 0.471, 0.613, 0.766, 0.965 | 2.53 | -0.21 |
| fs_1v75_m40 | 2 | -80.4 | 35.8 | 0.804 | 0.689 | 0.476, 0.628, 0.795, 1.018 | 2.33 | +0.67 |
| fs_1v75_27 | 2 | -72.5 | 30.3 | 0.752 | 0.653 | 0.469, 0.616, 0.774, 0.983 | 2.39 | +0.49 |
| fs_1v75_125 | 2 | -70.1 | 31.9 | 0.719 | 0.638 | 0.455, 0.592, 0.737, 0.924 | 2.53 | -0.18 |
| fs_1v8_m40 | 2 | -74.0 | 28.8 | 0.773 | 0.661 | 0.478, 0.631, 0.799, 1.023 | 2.33 | +0.68 |
| fs_1v8_27 | 2 | -63.9 | 20.8 | 0.714 | 0.614 | 0.472, 0.620, 0.779, 0.989 | 2.39 | +0.49 |
| fs_1v8_125 | 1 | -60.4 | 21.5 | 0.651 | 0.570 | 0.459, 0.597, 0.743, 0.931 | 2.53 | -0.16 |
| fs_1v95_m40 | 2 | -65.9 | 19.8 | 0.734 | 0.627 | 0.484, 0.639, 0.808, 1.037 | 2.33 | +0.70 |
| fs_1v95_27 | 1 | -69.0 | 24.5 | 0.666 | 0.574 | 0.478, 0.627, 0.789, 1.002 | 2.39 | +0.52 |
| fs_1v95_125 | 1 | -83.3 | 43.4 | 0.602 | 0.515 | 0.466, 0.606, 0.754, 0.945 | 2.53 | +0.18 |
| ff_1v75_m40_passives_high | 3 | -72.6 | 29.7 | 1.118 | 1.007 | 0.485, 0.649, 0.832, 1.085 | 2.67 | -0.56 |
| ss_1v95_125_passives_low | 0 | -77.1 | 28.4 | 0.442 | 0.358 | 0.452, 0.580, 0.712, 0.877 | 2.14 | +1.34 |

Worst PSR -59.0 dB at ff_1v75_125 (code 3). Least improvement 17.0 dB at ff_1v75_m40 (code 3). Highest bulk output resistance 2.85 kOhm at ss_1v95_125. Largest bulk phase +1.77 deg at ff_1v95_m40. Optimum k from 0.435 at ss_1v95_125 to 1.145 at ff_1v75_m40, codes from 0.451 (code 0) to 1.085 (code 3). gds / gmbs reads 10 to 19% below the optimum.
