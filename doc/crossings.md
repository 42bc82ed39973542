# Crossings

`make crossings` runs each block's shortest bench once at every crossing of the
specification's ranges, outside CI, with every block simulated from its drawn layout,
extracted with capacitance only. It runs the configuration benches/crossings.toml with the benches
psr, pass, bulk, ea, driver, sink, pgood, noload, short, limit_loop, startup. The 47 crossings are five processes by three supplies (1.75, 1.8 and 1.95 V) by
three temperatures (-40, 27 and 125 C), with resistors and capacitors high at ss and low at
ff, and two more with the passives set against the transistors. Our own block and envelope
rows and the specification's supply rejection and start-up rows are judged at each crossing's
own supply, except the error amplifier's, which its bench takes at 1.75 V. Where the table says "on the schematic",
signoff means that some of the bench's blocks are schematic netlists. The tables below are
written by doc/crossings.py from that run, failures included. The run was made on commit 6f534f3.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Error amplifier tail VSD above its Vdsat at 1.75 V and 10 mA | at least 0.1 | 0.20493 | V | sf_1v75_m40 vdd=1.75 | 0.20493 | 0.70166 | met |
| Driver current with 10 mA through the pass array | at most 300 | 102.53 | uA | ff_1v75_m40 | 53.193 | 102.53 | met |
| Well below vin in steady state, pass array at 10 mA | at least 50, at most 110 | 53.112 | mV | ff_1v75_m40 | 53.112 | 78.324 | met |
| Bulk amplifier output resistance at 200 kHz, into the pass well | at most 3 | 2.8312 | kOhm | ss_1v75_125 | 2.0087 | 2.8312 | met |
| Phase of (vbulk - vin) / vin at 200 kHz, every code | at least -3, at most 3 | -2.557 | deg | ss_1v75_125 | -2.557 | 0.64222 | met |
| Bulk amplifier supply current | at most 40 | 37.652 | uA | ff_1v95_125 | 32.089 | 37.652 | met |
| Test load sink at code 7, 8.75 mA within 15% | at least 7.4, at most 10.1 | 9.2149 | mA | ff_1v95_125 | 8.4379 | 9.2149 | met |
| Test load sink leakage at code 0 | at most 1 | 0.0099455 | uA | sf_1v95_125 | 0.00014488 | 0.0099455 | met |
| Comparator hysteresis at the divider tap, 1.5 to 3% of vout | at least 9.7, at most 19.4 | 12.054 | mV | ss_1v95_m40 | 12.054 | 16.814 | met |
| Comparator supply current | at most 5 | 3.3463 | uA | ff_1v95_m40 | 3.2295 | 3.3463 | met |
| Comparator decision for a 20 mV step | at most 10 | 1.8263 | us | sf_1v75_27 | 0.9852 | 1.8263 | met |
| Pass finger VSD above its Vdsat at 10 mA with vout at 1.5 V, at the corner's supply | at least 0.05 | 0.070572 | V | fs_1v75_125 | 0.070572 | 0.33542 | met |
| Optimum bulk gain gds / gmbs of the pass array at 10 mA, within 10% of the codes' span (0.475 to 0.999 on the bulk bench at tt), since an optimum further out cancels less at the best code than one midway between two codes | at least 0.43, at most 1.1 | 0.35808 |  | ss_1v95_125 | 0.35808 | 1.0075 | missed |
| Error amplifier input pair VSD above its Vdsat, worse side, at 1.75 V and 10 mA | at least 0.1 | 0.041679 | V | fs_1v75_125 vdd=1.75 | 0.041679 | 0.65348 | missed |
| Output within 3% of 1.5 V with no external load and with 10 uA, 3 ms after starting at 1.5 V | at least 1.455, at most 1.545 | 1.5216 | V | fs_1v95_125 iload=0 | 1.5053 | 1.5216 | met |
| Output drift over the last millisecond of the no-load run, so that the output figure is a settled one | at least -1, at most 1 | 0 | mV | tt_1v75_m40 iload=0 | 0 | 0 | met |
| Largest source-to-bulk forward bias of the pass device with no load | at most 0.25 | 0.077563 | V | ss_1v95_125 iload=1e-05 | 0.052489 | 0.077563 | met |
| Output current into a 0.5 Ohm short, powered up into it, settled | at least 20, at most 80 | 36.141 | mA | ss_1v95_125 | 36.141 | 62.335 | met |
| Output current that the limit allows with the output pulled down to 1.2 V, at least twice full load, so start-up into 10 mA settles | at least 20 | 24.47 | mA | fs_1v95_125 | 24.47 | 29.972 | met |
| Phase margin of the current limit's loop while it limits into a 0.5 Ohm short, every code | at least 45 | 80.992 | deg | ff_1v95_m40 | 80.992 | 84.634 | met |
| Largest source-to-bulk forward bias of the pass device while powering up into the short | at most 0.25 | 0.076189 | V | ss_1v95_125 | 0.053362 | 0.076189 | met |
| Peak current drawn from vin during start-up, output capacitor charge included | at most 80 | 61.546 | mA | sf_1v75_m40 rload=150 | 35.474 | 61.546 | met |
| VSG of the current limit's clamp at 1.75 V and 10 mA, so that the limit stays off at full load | at most 0.2 | 0.097613 | V | ff_1v75_125 vdd=1.75 | 0.072476 | 0.097613 | met |
| PSR at 200 kHz, 10 mA, worse ESR end, best bulk code, at the corner's own supply | at most -40 | -58.54 | dB | ff_1v75_125 | -84.201 | -58.54 | met |
| PSR gained by the bulk path at 200 kHz, at the corner's own supply | at least 10 | 17.025 | dB | ff_1v75_m40 | 17.025 | 38.27 | met |
| Largest source-to-bulk forward bias in the PSR bench | at most 0.25 | 0.079253 | V | ss_1v95_125 | 2.0703e-08 | 0.079253 | met |
| Start-up settling to within 2% of the final output, 150 Ohm and 15 kOhm loads | at most 250 | 77.152 | us | fs_1v75_125 rload=150 | 47.635 | 77.152 | met |
| Output overshoot above its final value during start-up | at most 5 | 1.3507e-05 | % | ff_1v8_27 rload=15000 | 1.469e-14 | 1.3507e-05 | met |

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
| tt_1v75_m40 | 2 | -84.2 | 38.3 | 0.795 | 0.683 | 0.476, 0.630, 0.798, 1.025 | 2.33 | -0.89 |
| tt_1v75_27 | 2 | -71.7 | 26.2 | 0.744 | 0.646 | 0.470, 0.618, 0.778, 0.990 | 2.39 | -1.13 |
| tt_1v75_125 | 2 | -71.2 | 27.8 | 0.714 | 0.625 | 0.454, 0.592, 0.738, 0.927 | 2.51 | -1.59 |
| tt_1v8_m40 | 2 | -72.0 | 25.6 | 0.764 | 0.656 | 0.479, 0.633, 0.803, 1.030 | 2.33 | -0.87 |
| tt_1v8_27 | 2 | -65.3 | 19.1 | 0.705 | 0.610 | 0.473, 0.622, 0.783, 0.996 | 2.39 | -1.12 |
| tt_1v8_125 | 1 | -66.3 | 21.8 | 0.646 | 0.565 | 0.458, 0.596, 0.743, 0.933 | 2.51 | -1.57 |
| tt_1v95_m40 | 1 | -66.4 | 19.2 | 0.719 | 0.623 | 0.485, 0.640, 0.812, 1.043 | 2.33 | -0.84 |
| tt_1v95_27 | 1 | -74.2 | 27.0 | 0.657 | 0.571 | 0.479, 0.629, 0.793, 1.009 | 2.39 | -1.08 |
| tt_1v95_125 | 1 | -77.0 | 31.1 | 0.594 | 0.512 | 0.464, 0.604, 0.754, 0.947 | 2.51 | -1.52 |
| ss_1v75_m40 | 1 | -69.5 | 21.2 | 0.590 | 0.487 | 0.480, 0.638, 0.814, 1.054 | 2.63 | -1.85 |
| ss_1v75_27 | 1 | -65.8 | 17.9 | 0.558 | 0.468 | 0.473, 0.626, 0.794, 1.019 | 2.70 | -2.09 |
| ss_1v75_125 | 1 | -66.1 | 19.5 | 0.544 | 0.464 | 0.455, 0.597, 0.751, 0.952 | 2.83 | -2.56 |
| ss_1v8_m40 | 0 | -66.7 | 17.7 | 0.554 | 0.460 | 0.483, 0.642, 0.820, 1.061 | 2.63 | -1.83 |
| ss_1v8_27 | 0 | -70.6 | 21.9 | 0.516 | 0.433 | 0.477, 0.631, 0.800, 1.026 | 2.70 | -2.08 |
| ss_1v8_125 | 0 | -72.1 | 24.5 | 0.482 | 0.408 | 0.460, 0.604, 0.758, 0.961 | 2.83 | -2.54 |
| ss_1v95_m40 | 0 | -76.2 | 26.3 | 0.512 | 0.425 | 0.490, 0.651, 0.831, 1.076 | 2.63 | -1.79 |
| ss_1v95_27 | 0 | -77.7 | 27.9 | 0.472 | 0.393 | 0.485, 0.641, 0.812, 1.042 | 2.70 | -2.03 |
| ss_1v95_125 | 0 | -69.3 | 20.3 | 0.431 | 0.358 | 0.469, 0.615, 0.772, 0.979 | 2.83 | -2.49 |
| ff_1v75_m40 | 3 | -60.1 | 17.0 | 1.141 | 1.007 | 0.469, 0.615, 0.773, 0.981 | 2.01 | +0.61 |
| ff_1v75_27 | 3 | -62.3 | 19.7 | 1.054 | 0.939 | 0.463, 0.603, 0.753, 0.946 | 2.06 | +0.38 |
| ff_1v75_125 | 3 | -58.5 | 19.1 | 0.996 | 0.893 | 0.448, 0.578, 0.713, 0.885 | 2.17 | -0.39 |
| ff_1v8_m40 | 3 | -62.5 | 19.0 | 1.110 | 0.981 | 0.472, 0.618, 0.777, 0.986 | 2.01 | +0.62 |
| ff_1v8_27 | 3 | -67.2 | 24.0 | 1.014 | 0.902 | 0.465, 0.606, 0.756, 0.951 | 2.06 | +0.39 |
| ff_1v8_125 | 3 | -68.2 | 27.7 | 0.928 | 0.823 | 0.450, 0.581, 0.717, 0.890 | 2.17 | -0.37 |
| ff_1v95_m40 | 3 | -67.2 | 22.9 | 1.073 | 0.951 | 0.476, 0.624, 0.785, 0.997 | 2.01 | +0.64 |
| ff_1v95_27 | 3 | -81.3 | 37.0 | 0.972 | 0.863 | 0.470, 0.612, 0.764, 0.962 | 2.06 | +0.41 |
| ff_1v95_125 | 3 | -72.0 | 29.8 | 0.873 | 0.766 | 0.455, 0.587, 0.725, 0.901 | 2.17 | -0.33 |
| sf_1v75_m40 | 2 | -80.8 | 34.8 | 0.795 | 0.678 | 0.478, 0.633, 0.804, 1.034 | 2.33 | -0.93 |
| sf_1v75_27 | 2 | -70.1 | 24.0 | 0.740 | 0.640 | 0.472, 0.622, 0.784, 0.999 | 2.39 | -1.18 |
| sf_1v75_125 | 2 | -69.9 | 24.0 | 0.704 | 0.615 | 0.457, 0.596, 0.745, 0.937 | 2.51 | -1.65 |
| sf_1v8_m40 | 2 | -70.6 | 24.0 | 0.761 | 0.652 | 0.481, 0.636, 0.808, 1.039 | 2.33 | -0.92 |
| sf_1v8_27 | 1 | -66.3 | 19.6 | 0.697 | 0.605 | 0.475, 0.625, 0.788, 1.005 | 2.39 | -1.17 |
| sf_1v8_125 | 1 | -69.7 | 22.9 | 0.643 | 0.560 | 0.460, 0.600, 0.749, 0.943 | 2.51 | -1.62 |
| sf_1v95_m40 | 1 | -67.5 | 20.0 | 0.715 | 0.620 | 0.487, 0.644, 0.817, 1.052 | 2.33 | -0.88 |
| sf_1v95_27 | 1 | -77.0 | 29.4 | 0.653 | 0.567 | 0.481, 0.633, 0.798, 1.018 | 2.39 | -1.13 |
| sf_1v95_125 | 1 | -75.5 | 27.6 | 0.588 | 0.509 | 0.467, 0.608, 0.759, 0.956 | 2.51 | -1.58 |
| fs_1v75_m40 | 2 | -81.7 | 36.8 | 0.801 | 0.689 | 0.474, 0.626, 0.792, 1.014 | 2.33 | -0.83 |
| fs_1v75_27 | 2 | -72.8 | 30.5 | 0.751 | 0.653 | 0.468, 0.614, 0.772, 0.979 | 2.39 | -1.07 |
| fs_1v75_125 | 2 | -71.1 | 32.9 | 0.722 | 0.638 | 0.451, 0.587, 0.731, 0.916 | 2.51 | -1.52 |
| fs_1v8_m40 | 2 | -74.4 | 29.0 | 0.770 | 0.661 | 0.477, 0.629, 0.797, 1.020 | 2.33 | -0.82 |
| fs_1v8_27 | 2 | -64.2 | 21.0 | 0.713 | 0.614 | 0.471, 0.618, 0.776, 0.986 | 2.39 | -1.06 |
| fs_1v8_125 | 1 | -59.1 | 20.1 | 0.653 | 0.570 | 0.455, 0.591, 0.736, 0.923 | 2.51 | -1.50 |
| fs_1v95_m40 | 2 | -66.2 | 19.8 | 0.731 | 0.627 | 0.483, 0.637, 0.806, 1.034 | 2.33 | -0.79 |
| fs_1v95_27 | 1 | -69.2 | 24.6 | 0.664 | 0.574 | 0.477, 0.626, 0.787, 0.999 | 2.39 | -1.03 |
| fs_1v95_125 | 1 | -72.9 | 33.0 | 0.603 | 0.515 | 0.462, 0.600, 0.747, 0.937 | 2.51 | -1.46 |
| ff_1v75_m40_passives_high | 3 | -72.3 | 29.2 | 1.115 | 1.007 | 0.484, 0.647, 0.830, 1.082 | 2.67 | -1.86 |
| ss_1v95_125_passives_low | 0 | -79.3 | 30.3 | 0.438 | 0.358 | 0.449, 0.576, 0.707, 0.871 | 2.13 | -0.25 |

Worst PSR -58.5 dB at ff_1v75_125 (code 3). Least improvement 17.0 dB at ff_1v75_m40 (code 3). Highest bulk output resistance 2.83 kOhm at ss_1v75_125. Largest bulk phase -2.56 deg at ss_1v75_125. Optimum k from 0.431 at ss_1v95_125 to 1.141 at ff_1v75_m40, codes from 0.448 (code 0) to 1.082 (code 3). gds / gmbs reads 10 to 18% below the optimum.
