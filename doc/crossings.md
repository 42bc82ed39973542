# Crossings

`make crossings` runs each block's shortest bench once at every crossing of the
specification's ranges, outside CI, with the pass array and the bulk amplifier simulated from
their drawn layout, extracted with capacitance only, and the other blocks from their
schematic netlists. It runs the configuration benches/crossings.toml with the benches
psr, pass, bulk, ea, driver, sink, pgood, noload, short, limit_loop, startup. The 47 crossings are five processes by three supplies (1.75, 1.8 and 1.95 V) by
three temperatures (-40, 27 and 125 C), with resistors and capacitors high at ss and low at
ff, and two more with the passives set against the transistors. Our own block and envelope
rows and the specification's supply rejection and start-up rows are judged at each crossing's
own supply, except the error amplifier's, which its bench takes at 1.75 V. Where the table says "on the schematic",
signoff means that some of the bench's blocks are schematic netlists. The tables below are
written by doc/crossings.py from that run, failures included. The run was made on commit d005583.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Error amplifier tail VSD above its Vdsat at 1.75 V and 10 mA | at least 0.1 | 0.20547 | V | sf_1v75_m40 vdd=1.75 | 0.20547 | 0.70155 | met on the schematic |
| Driver current with 10 mA through the pass array | at most 300 | 101.54 | uA | ff_1v75_m40 | 55.391 | 101.54 | met on the schematic |
| Well below vin in steady state, pass array at 10 mA | at least 50, at most 110 | 53.112 | mV | ff_1v75_m40 | 53.112 | 78.32 | met |
| Bulk amplifier output resistance at 200 kHz, into the pass well | at most 3 | 2.8309 | kOhm | ss_1v75_125 | 2.0087 | 2.8309 | met |
| Phase of (vbulk - vin) / vin at 200 kHz, every code | at least -3, at most 3 | -2.5568 | deg | ss_1v75_125 | -2.5568 | 0.64223 | met |
| Bulk amplifier supply current | at most 40 | 37.651 | uA | ff_1v95_125 | 32.089 | 37.651 | met |
| Test load sink at code 7, 8.75 mA within 15% | at least 7.4, at most 10.1 | 9.2143 | mA | ff_1v95_125 | 8.4387 | 9.2143 | met on the schematic |
| Test load sink leakage at code 0 | at most 1 | 0.012107 | uA | sf_1v95_125 | 9.6026e-05 | 0.012107 | met on the schematic |
| Comparator hysteresis at the divider tap, 1.5 to 3% of vout | at least 9.7, at most 19.4 | 16.877 | mV | fs_1v95_125 | 12.38 | 16.877 | met on the schematic |
| Comparator supply current | at most 5 | 3.3463 | uA | ff_1v95_m40 | 3.2297 | 3.3463 | met on the schematic |
| Comparator decision for a 20 mV step | at most 10 | 1.7049 | us | sf_1v75_27 | 0.8451 | 1.7049 | met on the schematic |
| Pass finger VSD above its Vdsat at 10 mA with vout at 1.5 V, at the corner's supply | at least 0.05 | 0.070572 | V | fs_1v75_125 | 0.070572 | 0.33542 | met |
| Optimum bulk gain gds / gmbs of the pass array at 10 mA, within 10% of the codes' span (0.475 to 0.999 on the bulk bench at tt), since an optimum further out cancels less at the best code than one midway between two codes | at least 0.43, at most 1.1 | 0.35808 |  | ss_1v95_125 | 0.35808 | 1.0075 | missed |
| Error amplifier input pair VSD above its Vdsat, worse side, at 1.75 V and 10 mA | at least 0.1 | 0.044614 | V | fs_1v75_125 vdd=1.75 | 0.044614 | 0.65894 | missed on the schematic |
| Output within 3% of 1.5 V with no external load and with 10 uA, 3 ms after starting at 1.5 V | at least 1.455, at most 1.545 | 1.5208 | V | fs_1v95_125 iload=0 | 1.5051 | 1.5208 | met on the schematic |
| Output drift over the last millisecond of the no-load run, so that the output figure is a settled one | at least -1, at most 1 | 0 | mV | tt_1v75_m40 iload=0 | 0 | 0 | met on the schematic |
| Largest source-to-bulk forward bias of the pass device with no load | at most 0.25 | 0.077578 | V | ss_1v95_125 iload=1e-05 | 0.052488 | 0.077578 | met on the schematic |
| Output current into a 0.5 Ohm short, powered up into it, settled | at least 20, at most 80 | 35.976 | mA | ss_1v95_125 | 35.976 | 61.197 | met on the schematic |
| Output current that the limit allows with the output pulled down to 1.2 V, at least twice full load, so start-up into 10 mA settles | at least 20 | 24.884 | mA | fs_1v95_125 | 24.884 | 29.211 | met on the schematic |
| Phase margin of the current limit's loop while it limits into a 0.5 Ohm short, every code | at least 45 | 80.895 | deg | ff_1v95_m40 | 80.895 | 84.674 | met on the schematic |
| Largest source-to-bulk forward bias of the pass device while powering up into the short | at most 0.25 | 0.076201 | V | ss_1v95_125 | 0.053363 | 0.076201 | met on the schematic |
| Peak current drawn from vin during start-up, output capacitor charge included | at most 80 | 60.329 | mA | sf_1v75_m40 rload=150 | 35.309 | 60.329 | met on the schematic |
| VSG of the current limit's clamp at 1.75 V and 10 mA, so that the limit stays off at full load | at most 0.2 | 0.096936 | V | ff_1v75_125 vdd=1.75 | 0.070168 | 0.096936 | met on the schematic |
| PSR at 200 kHz, 10 mA, worse ESR end, best bulk code, at the corner's own supply | at most -40 | -58.297 | dB | ff_1v75_125 | -77.756 | -58.297 | met on the schematic |
| PSR gained by the bulk path at 200 kHz, at the corner's own supply | at least 10 | 16.756 | dB | ss_1v8_m40 | 16.756 | 33.755 | met on the schematic |
| Largest source-to-bulk forward bias in the PSR bench | at most 0.25 | 0.079268 | V | ss_1v95_125 | 2.0243e-08 | 0.079268 | met on the schematic |
| Start-up settling to within 2% of the final output, 150 Ohm and 15 kOhm loads | at most 250 | 75.475 | us | fs_1v75_125 rload=150 | 48.665 | 75.475 | met on the schematic |
| Output overshoot above its final value during start-up | at most 5 | 1.6259e-05 | % | ff_1v95_27 rload=15000 | 0 | 1.6259e-05 | met on the schematic |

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
| tt_1v75_m40 | 2 | -74.8 | 29.1 | 0.800 | 0.683 | 0.476, 0.630, 0.798, 1.025 | 2.33 | -0.89 |
| tt_1v75_27 | 2 | -70.1 | 24.8 | 0.749 | 0.646 | 0.470, 0.618, 0.778, 0.990 | 2.39 | -1.13 |
| tt_1v75_125 | 2 | -68.9 | 25.7 | 0.716 | 0.625 | 0.454, 0.592, 0.738, 0.927 | 2.51 | -1.59 |
| tt_1v8_m40 | 2 | -70.9 | 24.7 | 0.768 | 0.656 | 0.479, 0.633, 0.803, 1.030 | 2.33 | -0.87 |
| tt_1v8_27 | 2 | -65.0 | 19.1 | 0.711 | 0.610 | 0.473, 0.622, 0.783, 0.996 | 2.39 | -1.12 |
| tt_1v8_125 | 1 | -64.9 | 20.7 | 0.649 | 0.565 | 0.458, 0.596, 0.743, 0.933 | 2.51 | -1.57 |
| tt_1v95_m40 | 1 | -65.5 | 18.4 | 0.725 | 0.623 | 0.485, 0.640, 0.812, 1.043 | 2.33 | -0.84 |
| tt_1v95_27 | 1 | -70.5 | 23.6 | 0.663 | 0.571 | 0.479, 0.629, 0.793, 1.009 | 2.39 | -1.08 |
| tt_1v95_125 | 1 | -71.7 | 26.0 | 0.597 | 0.512 | 0.464, 0.604, 0.754, 0.947 | 2.51 | -1.52 |
| ss_1v75_m40 | 1 | -68.5 | 20.3 | 0.595 | 0.487 | 0.480, 0.638, 0.814, 1.054 | 2.63 | -1.85 |
| ss_1v75_27 | 1 | -65.2 | 17.5 | 0.563 | 0.468 | 0.473, 0.626, 0.794, 1.019 | 2.70 | -2.09 |
| ss_1v75_125 | 1 | -65.0 | 18.8 | 0.548 | 0.464 | 0.455, 0.597, 0.751, 0.952 | 2.83 | -2.56 |
| ss_1v8_m40 | 0 | -65.5 | 16.8 | 0.559 | 0.460 | 0.483, 0.642, 0.820, 1.061 | 2.63 | -1.83 |
| ss_1v8_27 | 0 | -68.0 | 19.6 | 0.521 | 0.433 | 0.477, 0.631, 0.800, 1.026 | 2.70 | -2.08 |
| ss_1v8_125 | 0 | -68.4 | 21.0 | 0.486 | 0.408 | 0.460, 0.603, 0.758, 0.961 | 2.83 | -2.54 |
| ss_1v95_m40 | 0 | -71.7 | 22.0 | 0.517 | 0.425 | 0.490, 0.651, 0.831, 1.076 | 2.63 | -1.79 |
| ss_1v95_27 | 0 | -72.1 | 22.6 | 0.478 | 0.393 | 0.485, 0.641, 0.812, 1.042 | 2.70 | -2.03 |
| ss_1v95_125 | 0 | -67.7 | 18.9 | 0.436 | 0.358 | 0.469, 0.615, 0.772, 0.979 | 2.83 | -2.49 |
| ff_1v75_m40 | 3 | -59.8 | 16.8 | 1.146 | 1.007 | 0.469, 0.615, 0.773, 0.981 | 2.01 | +0.61 |
| ff_1v75_27 | 3 | -61.8 | 19.4 | 1.059 | 0.939 | 0.463, 0.603, 0.753, 0.946 | 2.06 | +0.38 |
| ff_1v75_125 | 3 | -58.3 | 19.0 | 0.996 | 0.893 | 0.448, 0.578, 0.713, 0.885 | 2.17 | -0.39 |
| ff_1v8_m40 | 3 | -62.1 | 18.7 | 1.115 | 0.981 | 0.472, 0.618, 0.777, 0.986 | 2.01 | +0.62 |
| ff_1v8_27 | 3 | -66.3 | 23.3 | 1.019 | 0.902 | 0.465, 0.606, 0.756, 0.951 | 2.06 | +0.39 |
| ff_1v8_125 | 3 | -67.5 | 27.2 | 0.929 | 0.823 | 0.450, 0.581, 0.717, 0.890 | 2.17 | -0.37 |
| ff_1v95_m40 | 3 | -66.7 | 22.5 | 1.078 | 0.951 | 0.476, 0.624, 0.785, 0.997 | 2.01 | +0.64 |
| ff_1v95_27 | 3 | -77.8 | 33.8 | 0.977 | 0.863 | 0.470, 0.612, 0.764, 0.962 | 2.06 | +0.41 |
| ff_1v95_125 | 3 | -71.9 | 29.9 | 0.875 | 0.766 | 0.455, 0.587, 0.725, 0.901 | 2.17 | -0.33 |
| sf_1v75_m40 | 2 | -74.8 | 28.9 | 0.799 | 0.678 | 0.478, 0.633, 0.804, 1.034 | 2.33 | -0.93 |
| sf_1v75_27 | 2 | -69.0 | 23.2 | 0.745 | 0.640 | 0.472, 0.622, 0.784, 0.999 | 2.39 | -1.18 |
| sf_1v75_125 | 2 | -68.4 | 22.8 | 0.710 | 0.615 | 0.457, 0.596, 0.745, 0.937 | 2.51 | -1.65 |
| sf_1v8_m40 | 2 | -69.8 | 23.5 | 0.765 | 0.652 | 0.481, 0.636, 0.808, 1.039 | 2.33 | -0.92 |
| sf_1v8_27 | 1 | -65.0 | 18.6 | 0.703 | 0.605 | 0.475, 0.625, 0.788, 1.005 | 2.39 | -1.17 |
| sf_1v8_125 | 1 | -67.2 | 20.8 | 0.649 | 0.560 | 0.460, 0.600, 0.749, 0.943 | 2.51 | -1.62 |
| sf_1v95_m40 | 1 | -66.4 | 19.2 | 0.719 | 0.620 | 0.487, 0.644, 0.817, 1.052 | 2.33 | -0.88 |
| sf_1v95_27 | 1 | -71.9 | 24.6 | 0.658 | 0.567 | 0.481, 0.633, 0.798, 1.018 | 2.39 | -1.13 |
| sf_1v95_125 | 1 | -71.5 | 24.1 | 0.594 | 0.509 | 0.466, 0.608, 0.759, 0.956 | 2.51 | -1.58 |
| fs_1v75_m40 | 2 | -73.6 | 28.9 | 0.805 | 0.689 | 0.474, 0.626, 0.792, 1.014 | 2.33 | -0.83 |
| fs_1v75_27 | 2 | -70.4 | 28.1 | 0.753 | 0.653 | 0.468, 0.614, 0.772, 0.979 | 2.39 | -1.07 |
| fs_1v75_125 | 2 | -70.5 | 32.3 | 0.721 | 0.638 | 0.451, 0.587, 0.731, 0.916 | 2.51 | -1.52 |
| fs_1v8_m40 | 2 | -72.2 | 26.9 | 0.774 | 0.661 | 0.477, 0.629, 0.797, 1.020 | 2.33 | -0.82 |
| fs_1v8_27 | 2 | -63.9 | 20.8 | 0.715 | 0.614 | 0.471, 0.618, 0.776, 0.986 | 2.39 | -1.06 |
| fs_1v8_125 | 1 | -59.3 | 20.3 | 0.652 | 0.570 | 0.455, 0.591, 0.736, 0.923 | 2.51 | -1.50 |
| fs_1v95_m40 | 2 | -66.0 | 19.8 | 0.736 | 0.627 | 0.483, 0.637, 0.806, 1.034 | 2.33 | -0.79 |
| fs_1v95_27 | 1 | -67.6 | 23.0 | 0.667 | 0.574 | 0.477, 0.626, 0.787, 0.999 | 2.39 | -1.03 |
| fs_1v95_125 | 1 | -72.4 | 32.4 | 0.602 | 0.515 | 0.462, 0.600, 0.747, 0.937 | 2.51 | -1.46 |
| ff_1v75_m40_passives_high | 3 | -69.2 | 26.2 | 1.119 | 1.007 | 0.484, 0.647, 0.830, 1.082 | 2.67 | -1.86 |
| ss_1v95_125_passives_low | 0 | -73.8 | 25.0 | 0.443 | 0.358 | 0.449, 0.576, 0.707, 0.871 | 2.13 | -0.25 |

Worst PSR -58.3 dB at ff_1v75_125 (code 3). Least improvement 16.8 dB at ss_1v8_m40 (code 0). Highest bulk output resistance 2.83 kOhm at ss_1v75_125. Largest bulk phase -2.56 deg at ss_1v75_125. Optimum k from 0.436 at ss_1v95_125 to 1.146 at ff_1v75_m40, codes from 0.448 (code 0) to 1.082 (code 3). gds / gmbs reads 10 to 19% below the optimum.
