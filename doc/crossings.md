# Crossings

`make crossings` runs each block's shortest bench once at every crossing of the
specification's ranges, outside CI, with every block simulated from its drawn layout,
extracted with capacitance only. It runs the configuration benches/crossings.toml with the benches
psr, pass, bulk, ea, driver, sink, pgood, noload, short, limit_loop, startup, brownout, powerdown, powercycle. The 47 crossings are five processes by three supplies (1.75, 1.8 and 1.95 V) by
three temperatures (-40, 27 and 125 C), with resistors and capacitors high at ss and low at
ff, and two more with the passives set against the transistors. Our own block and envelope
rows and the specification's supply rejection and start-up rows are judged at each crossing's
own supply, except the error amplifier's, which its bench takes at 1.75 V. Where the table says "on the schematic",
signoff means that some of the bench's blocks are schematic netlists. The tables below are
written by doc/crossings.py from that run, failures included. The run was made on commit ccc0043.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Error amplifier tail VSD above its Vdsat at 1.75 V and 10 mA | at least 0.1 | 0.20493 | V | sf_1v75_m40 vdd=1.75 | 0.20493 | 0.70166 | met |
| Driver current with 10 mA through the pass array | at most 300 | 102.53 | uA | ff_1v75_m40 | 53.193 | 102.53 | met |
| Well below vin in steady state, pass array at 10 mA | at least 50, at most 110 | 53.112 | mV | ff_1v75_m40 | 53.112 | 78.318 | met |
| Bulk amplifier output resistance at 200 kHz, into the pass well | at most 3 | 2.9008 | kOhm | ss_1v75_125 | 2.0481 | 2.9008 | met |
| Phase of (vbulk - vin) / vin at 200 kHz, every code | at least -3, at most 3 | -2.8077 | deg | ss_1v75_125 | -2.8077 | 0.52906 | met |
| Bulk amplifier supply current | at most 40 | 37.666 | uA | ff_1v95_125 | 32.089 | 37.666 | met |
| Test load sink at code 7, 8.75 mA within 15% | at least 7.4, at most 10.1 | 9.2149 | mA | ff_1v95_125 | 8.4379 | 9.2149 | met |
| Test load sink leakage at code 0 | at most 1 | 0.0099455 | uA | sf_1v95_125 | 0.00014488 | 0.0099455 | met |
| Comparator hysteresis at the divider tap, 1.5 to 3% of vout | at least 9.7, at most 19.4 | 12.054 | mV | ss_1v95_m40 | 12.054 | 16.814 | met |
| Comparator supply current | at most 5 | 3.3463 | uA | ff_1v95_m40 | 3.2295 | 3.3463 | met |
| Comparator decision for a 20 mV step | at most 10 | 1.8263 | us | sf_1v75_27 | 0.9852 | 1.8263 | met |
| Pass finger VSD above its Vdsat at 10 mA with vout at 1.5 V, at the corner's supply | at least 0.05 | 0.070572 | V | fs_1v75_125 | 0.070572 | 0.33542 | met |
| Optimum bulk gain gds / gmbs of the pass array at 10 mA, within 10% of the codes' span (0.475 to 0.999 on the bulk bench at tt), since an optimum further out cancels less at the best code than one midway between two codes | at least 0.43, at most 1.1 | 0.35808 |  | ss_1v95_125 | 0.35808 | 1.0075 | missed |
| Error amplifier input pair VSD above its Vdsat, worse side, at 1.75 V and 10 mA | at least 0.1 | 0.041666 | V | fs_1v75_125 vdd=1.75 | 0.041666 | 0.65348 | missed |
| Output within 3% of 1.5 V with no external load and with 10 uA, 3 ms after starting at 1.5 V | at least 1.455, at most 1.545 | 1.5257 | V | fs_1v95_125 iload=0 | 1.5053 | 1.5257 | met |
| Output drift over the last millisecond of the no-load run, so that the output figure is a settled one | at least -1, at most 1 | 0.171 | mV | fs_1v95_125 iload=0 | 0 | 0.171 | met |
| Largest source-to-bulk forward bias of the pass device with no load | at most 0.25 | 0.077556 | V | ss_1v95_125 iload=0 | 0.052488 | 0.077556 | met |
| Output current into a 0.5 Ohm short, powered up into it, settled | at least 20, at most 80 | 36.141 | mA | ss_1v95_125 | 36.141 | 62.335 | met |
| Output current into a 0.5 Ohm short, under the 66 mA that the pass array's buses and straps and the macro's supply straps carry at 125 C, from the technology LEF's density at 90 C scaled by Black's equation | at most 66 | 62.335 | mA | sf_1v75_m40 | 36.141 | 62.335 | met |
| Output current that the limit allows with the output pulled down to 1.2 V, at least twice full load, so start-up into 10 mA settles | at least 20 | 24.47 | mA | fs_1v95_125 | 24.47 | 29.972 | met |
| Phase margin of the current limit's loop while it limits into a 0.5 Ohm short, every code | at least 45 | 79.203 | deg | ss_1v95_125_passives_low | 79.203 | 83.59 | met |
| Largest source-to-bulk forward bias of the pass device while powering up into the short | at most 0.25 | 0.18211 | V | sf_1v95_m40 | 0.056893 | 0.18211 | met |
| Peak current drawn from vin during start-up, output capacitor charge included | at most 80 | 61.833 | mA | sf_1v75_m40 rload=150 | 35.482 | 61.833 | met |
| VSG of the current limit's clamp at 1.75 V and 10 mA, so that the limit stays off at full load | at most 0.2 | 0.097613 | V | ff_1v75_125 vdd=1.75 | 0.072476 | 0.097613 | met |
| Largest drain-to-well forward bias of the pass array while vin dips from the supply to 1.2 V in 2 us, stays 100 us and returns in 2 us | at most 0.25 | 0.19246 | V | sf_1v95_125 rload=1500 | 0.14923 | 0.19246 | met |
| Largest source-to-well forward bias of the pass array through the brown-out | at most 0.25 | 0.18851 | V | ff_1v8_m40 rload=150 | 0.10555 | 0.18851 | met |
| Current back into vin, averaged from 10 us after vout passes vin to the end of the dip; its peak is printed as reverse_peak_ma | at most 1 | 0 | mA | tt_1v75_m40 rload=150 | 0 | 0 | met |
| Output above its final level after vin returns | at most 5 | 1.2688e-06 | % | ss_1v95_125 rload=150 | 0 | 1.2688e-06 | met |
| Time from the start of vin's return until vout stays within 2% of its final level | at most 250 | 25.564 | us | sf_1v95_m40 rload=150 | 2.6931 | 25.564 | met |
| Peak current drawn from vin as the output recovers after the dip | at most 80 | 67.298 | mA | tt_1v95_m40 rload=1500 | 22.34 | 67.298 | met |
| Time from the start of the dip until pgood is under 20% of the supply | at most 10 | 1.49 | us | ss_1v95_125 rload=150 | 1.14 | 1.49 | met |
| Highest pgood from 10 us into the dip until vin returns | at most 0.35 | 0.0013327 | V | ff_1v75_27 rload=150 | 5.3064e-06 | 0.0013327 | met |
| Time from the start of vin's return until pgood is above 80% of the supply for good | at most 250 | 23.66 | us | sf_1v95_m40 rload=150 | 0.81 | 23.66 | met |
| Largest drain-to-well forward bias of the pass array while vin, the reference and the bias fall to 0 in 10 or 100 us | at most 0.25 | 0.19509 | V | fs_1v75_125 rload=150 tfall=1e-05 | 0.05414 | 0.19509 | met |
| Largest source-to-well forward bias of the pass array through the power-down | at most 0.25 | 0.13552 | V | sf_1v95_125 rload=1500 tfall=1e-05 | 0.10201 | 0.13552 | met |
| Current back into vin, averaged from 10 us after vout passes vin to the end of the run 280 us after the fall starts; its peak is printed as reverse_peak_ma | at most 1 | 0.22294 | mA | ff_1v95_125 rload=1500 tfall=1e-05 | 1.4034e-06 | 0.22294 | met |
| Highest pgood from 10 us after vin drops under vout to the end of the run, with vin down to 0 | at most 0.35 | 0.0038273 | V | tt_1v95_m40 rload=150 tfall=0.0001 | 1.6003e-06 | 0.0038273 | met |
| Largest source-to-well forward bias of the pass array while vin, the reference and the bias fall to 0, stay off until vout is near 0.4 V (200 us at 10 mA, 2 ms at 1 mA) and return in 10 us | at most 0.25 | 0.13552 | V | sf_1v95_125 rload=1500 | 0.10201 | 0.13552 | met |
| Largest drain-to-well forward bias of the pass array through the power cycle | at most 0.25 | 0.19526 | V | fs_1v75_125 rload=1500 | 0.13174 | 0.19526 | met |
| Time from the start of vin's return until vout stays within 2% of its final level | at most 250 | 66.996 | us | fs_1v75_125 rload=150 | 41.185 | 66.996 | met |
| PSR at 200 kHz, 10 mA, worse ESR end, best bulk code, at the corner's own supply | at most -40 | -58.425 | dB | ff_1v75_125 | -82.709 | -58.425 | met |
| PSR gained by the bulk path at 200 kHz, at the corner's own supply | at least 10 | 17.029 | dB | ff_1v75_m40 | 17.029 | 37.907 | met |
| Largest source-to-bulk forward bias in the PSR bench | at most 0.25 | 0.079246 | V | ss_1v95_125 | 2.575e-08 | 0.079246 | met |
| Start-up settling to within 2% of the final output, 150 Ohm and 15 kOhm loads | at most 250 | 77.148 | us | fs_1v75_125 rload=150 | 47.629 | 77.148 | met |
| Output overshoot above its final value during start-up | at most 5 | 1.354e-05 | % | ff_1v8_27 rload=15000 | 3.3356e-09 | 1.354e-05 | met |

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
| tt_1v75_m40 | 2 | -82.7 | 36.8 | 0.795 | 0.683 | 0.476, 0.630, 0.798, 1.024 | 2.38 | -1.08 |
| tt_1v75_27 | 2 | -71.6 | 26.1 | 0.744 | 0.646 | 0.470, 0.618, 0.778, 0.990 | 2.45 | -1.33 |
| tt_1v75_125 | 2 | -70.9 | 27.5 | 0.714 | 0.625 | 0.454, 0.592, 0.738, 0.927 | 2.58 | -1.81 |
| tt_1v8_m40 | 2 | -71.9 | 25.5 | 0.764 | 0.656 | 0.479, 0.633, 0.803, 1.030 | 2.38 | -1.06 |
| tt_1v8_27 | 2 | -65.2 | 19.1 | 0.706 | 0.610 | 0.473, 0.622, 0.783, 0.996 | 2.45 | -1.32 |
| tt_1v8_125 | 1 | -66.1 | 21.7 | 0.646 | 0.565 | 0.458, 0.596, 0.743, 0.933 | 2.57 | -1.79 |
| tt_1v95_m40 | 1 | -66.4 | 19.1 | 0.719 | 0.623 | 0.485, 0.640, 0.812, 1.043 | 2.38 | -1.02 |
| tt_1v95_27 | 1 | -74.0 | 26.8 | 0.657 | 0.571 | 0.479, 0.629, 0.793, 1.009 | 2.44 | -1.27 |
| tt_1v95_125 | 1 | -76.1 | 30.2 | 0.594 | 0.512 | 0.464, 0.604, 0.753, 0.947 | 2.57 | -1.74 |
| ss_1v75_m40 | 1 | -69.4 | 21.1 | 0.590 | 0.487 | 0.480, 0.638, 0.814, 1.054 | 2.69 | -2.06 |
| ss_1v75_27 | 1 | -65.8 | 17.8 | 0.558 | 0.468 | 0.473, 0.626, 0.794, 1.019 | 2.76 | -2.32 |
| ss_1v75_125 | 1 | -65.9 | 19.4 | 0.544 | 0.464 | 0.455, 0.597, 0.751, 0.952 | 2.90 | -2.81 |
| ss_1v8_m40 | 0 | -66.6 | 17.7 | 0.554 | 0.460 | 0.483, 0.642, 0.820, 1.061 | 2.69 | -2.04 |
| ss_1v8_27 | 0 | -70.4 | 21.8 | 0.516 | 0.433 | 0.477, 0.631, 0.800, 1.026 | 2.76 | -2.30 |
| ss_1v8_125 | 0 | -71.6 | 24.0 | 0.482 | 0.408 | 0.460, 0.603, 0.758, 0.961 | 2.90 | -2.78 |
| ss_1v95_m40 | 0 | -75.8 | 25.9 | 0.512 | 0.425 | 0.490, 0.651, 0.831, 1.076 | 2.68 | -2.00 |
| ss_1v95_27 | 0 | -76.9 | 27.2 | 0.472 | 0.393 | 0.485, 0.641, 0.812, 1.042 | 2.76 | -2.25 |
| ss_1v95_125 | 0 | -69.1 | 20.1 | 0.431 | 0.358 | 0.469, 0.615, 0.772, 0.978 | 2.89 | -2.73 |
| ff_1v75_m40 | 3 | -60.1 | 17.0 | 1.141 | 1.007 | 0.469, 0.615, 0.773, 0.981 | 2.05 | +0.50 |
| ff_1v75_27 | 3 | -62.3 | 19.8 | 1.054 | 0.939 | 0.463, 0.603, 0.752, 0.946 | 2.11 | +0.26 |
| ff_1v75_125 | 3 | -58.4 | 19.0 | 0.996 | 0.893 | 0.447, 0.577, 0.713, 0.885 | 2.22 | -0.58 |
| ff_1v8_m40 | 3 | -62.5 | 19.0 | 1.110 | 0.981 | 0.472, 0.618, 0.777, 0.986 | 2.05 | +0.51 |
| ff_1v8_27 | 3 | -67.2 | 24.0 | 1.014 | 0.902 | 0.465, 0.606, 0.756, 0.951 | 2.11 | +0.27 |
| ff_1v8_125 | 3 | -68.0 | 27.5 | 0.928 | 0.823 | 0.450, 0.580, 0.717, 0.889 | 2.22 | -0.56 |
| ff_1v95_m40 | 3 | -67.3 | 22.9 | 1.073 | 0.951 | 0.476, 0.624, 0.785, 0.997 | 2.05 | +0.53 |
| ff_1v95_27 | 3 | -82.1 | 37.9 | 0.972 | 0.863 | 0.470, 0.612, 0.764, 0.962 | 2.11 | +0.29 |
| ff_1v95_125 | 3 | -72.3 | 30.1 | 0.873 | 0.766 | 0.455, 0.586, 0.725, 0.900 | 2.22 | -0.52 |
| sf_1v75_m40 | 2 | -79.9 | 33.9 | 0.795 | 0.678 | 0.478, 0.633, 0.804, 1.034 | 2.39 | -1.13 |
| sf_1v75_27 | 2 | -70.0 | 23.9 | 0.740 | 0.640 | 0.472, 0.622, 0.784, 0.999 | 2.46 | -1.39 |
| sf_1v75_125 | 2 | -69.7 | 23.8 | 0.704 | 0.615 | 0.457, 0.596, 0.745, 0.937 | 2.58 | -1.87 |
| sf_1v8_m40 | 2 | -70.5 | 24.0 | 0.761 | 0.652 | 0.481, 0.636, 0.808, 1.039 | 2.39 | -1.11 |
| sf_1v8_27 | 1 | -66.2 | 19.6 | 0.697 | 0.605 | 0.475, 0.625, 0.788, 1.005 | 2.46 | -1.37 |
| sf_1v8_125 | 1 | -69.5 | 22.7 | 0.643 | 0.560 | 0.460, 0.600, 0.749, 0.943 | 2.58 | -1.85 |
| sf_1v95_m40 | 1 | -67.4 | 20.0 | 0.715 | 0.620 | 0.487, 0.644, 0.817, 1.052 | 2.39 | -1.07 |
| sf_1v95_27 | 1 | -76.5 | 28.9 | 0.653 | 0.567 | 0.481, 0.633, 0.798, 1.018 | 2.45 | -1.33 |
| sf_1v95_125 | 1 | -75.0 | 27.1 | 0.588 | 0.509 | 0.466, 0.608, 0.759, 0.956 | 2.58 | -1.80 |
| fs_1v75_m40 | 2 | -80.7 | 35.9 | 0.801 | 0.689 | 0.474, 0.626, 0.792, 1.014 | 2.37 | -1.02 |
| fs_1v75_27 | 2 | -72.5 | 30.2 | 0.751 | 0.653 | 0.468, 0.614, 0.772, 0.979 | 2.44 | -1.27 |
| fs_1v75_125 | 2 | -70.4 | 32.3 | 0.724 | 0.638 | 0.451, 0.586, 0.730, 0.915 | 2.57 | -1.73 |
| fs_1v8_m40 | 2 | -74.2 | 28.8 | 0.770 | 0.661 | 0.477, 0.629, 0.797, 1.020 | 2.37 | -1.01 |
| fs_1v8_27 | 2 | -64.1 | 21.0 | 0.713 | 0.614 | 0.471, 0.618, 0.776, 0.986 | 2.44 | -1.25 |
| fs_1v8_125 | 1 | -58.8 | 19.9 | 0.654 | 0.570 | 0.454, 0.591, 0.735, 0.922 | 2.57 | -1.71 |
| fs_1v95_m40 | 2 | -66.1 | 19.8 | 0.731 | 0.627 | 0.483, 0.637, 0.806, 1.034 | 2.37 | -0.97 |
| fs_1v95_27 | 1 | -69.1 | 24.5 | 0.664 | 0.574 | 0.477, 0.626, 0.787, 0.999 | 2.44 | -1.22 |
| fs_1v95_125 | 1 | -71.5 | 31.5 | 0.603 | 0.515 | 0.461, 0.600, 0.746, 0.936 | 2.56 | -1.67 |
| ff_1v75_m40_passives_high | 3 | -72.0 | 28.9 | 1.115 | 1.007 | 0.484, 0.647, 0.830, 1.082 | 2.72 | -2.06 |
| ss_1v95_125_passives_low | 0 | -78.6 | 29.6 | 0.438 | 0.358 | 0.449, 0.576, 0.707, 0.871 | 2.20 | -0.45 |

Worst PSR -58.4 dB at ff_1v75_125 (code 3). Least improvement 17.0 dB at ff_1v75_m40 (code 3). Highest bulk output resistance 2.90 kOhm at ss_1v75_125. Largest bulk phase -2.81 deg at ss_1v75_125. Optimum k from 0.431 at ss_1v95_125 to 1.141 at ff_1v75_m40, codes from 0.447 (code 0) to 1.082 (code 3). gds / gmbs reads 10 to 18% below the optimum.
