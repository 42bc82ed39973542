# ferrule

ferrule is a low-dropout regulator hard macro on SKY130. It makes the 1.5 V analog rail of an
automotive sensor interface, up to 10 mA into an external 1 uF capacitor, from a 1.8 V input
that it shares with busy digital logic. Its main figure is supply rejection at 200 kHz.

The pass device is a pfet_01v8 array in an n-well of its own. A bulk amplifier drives that well
with vin plus a scaled copy k of the input ripple, so the body effect takes back the current that
the ripple pushes through the pass device's output conductance. Two static trim pins pick one of
four values of k. A serial test-mode decoder, written in SystemVerilog, can switch the bulk path
off and step an on-chip load sink, so a tester measures the cancellation and the load response
on every part.

```
 vin ──┬────────────────┬───────────────────────────┬──────────────────┐
       │                │ replica                   │ pass array       │ bulk amplifier
 vref ─┤ ferrule_ea     │ ferrule_      ┌─────────┐ │ ferrule_pass     │ ferrule_bulk_amp
 fb  ──┤ lvt PMOS 5T ───┤ driver ─drive─┤ ferrule_├─┤ gate 100 x 30 um │ vin through cc, trim[1:0],
       │         ea_out │ NMOS CS       │ reverse ├─┤ well = bulk ◄─ well_drive ─┤ bulk_off ties the well to vin
 ibias─┤ nbias ──┐      │               └───┬─────┘ │ drain = vout ────┼─────► vout ─┬─ 1 uF + ESR
       │         ├──── ferrule_sink (sink[2:0], own bias leg)          │              │
       │         └──── ferrule_pgood ── pgood_raw ─► ferrule_reverse ─► pgood         │
       │                 pg_tap ◄────────────────────────── ferrule_divider ◄─────────┘
       │                                                    57 : 3 : 40 units
 test_clk, test_data, test_load, rst_n ─► ferrule_testmode ─► bulk_off, sink[2:0]
```

Two more blocks sit beside the pass array. ferrule_minload copies one finger's off current and
sinks 150 times it from vout, so the output stays in regulation with no load when the array
leaks at 125 C. ferrule_limit senses the pass current with one finger whose drain is held at
vout and lifts the pass gate once that current passes about 27 mA.

ferrule_reverse protects the shared input. The gate and the well reach the pass array through
its two switches. Once vout rises above vin by 38 to 55 mV, as in a brown-out or a power-down
of the input, its comparator opens both switches and pulls the gate and the well to vout, so
the array conducts neither way and its drains do not forward-bias the well. It runs from the
higher of vin and vout and holds pgood low meanwhile. It lets go as vin comes back up to vout,
and after a power-down that has let the output decay under about 0.7 V, once vin has reached
0.5 to 0.9 V, where its comparator can decide.

## Results

Every figure below comes from `signoff run signoff/ferrule.toml`, run by `make test` (`.ci/run`)
on a clean clone of commit ccc0043 on 2026-12-26, the same run as the datasheet's. Every block is drawn, and every bench
simulates the ten blocks from their layout, extracted with capacitance only. The model's row
compares the model with the extracted blocks in the same run. Worst means
the worst corner of tt, ss_cold (ss, 1.75 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.95 V, 125 C, low).

| Row | Limit | Worst | At | Typical (tt) | Source |
|---|---|---|---|---|---|
| PSR at 200 kHz, best code, 10 mA | at most -40 dB | -65.2 dB | tt, 1.8 V | -65.2 dB | extracted blocks |
| PSR improvement from the bulk path | at least 10 dB | 17.7 dB | ss_cold, 1.8 V | 19.1 dB | extracted blocks |
| PSR at 200 kHz, stretch | at most -50 dB | -65.2 dB | tt, 1.8 V | -65.2 dB | extracted blocks |
| PSR at 1 MHz, stretch | at most -30 dB | -58.2 dB | tt, 1.8 V | -58.2 dB | extracted blocks |
| Output at 1.75 V and 10 mA, 30 mismatch samples | 1.455 to 1.545 V | 1.528 V | ff_hot | 1.485 to 1.527 V | extracted blocks |
| Phase margin, 0.1 and 10 mA, 10 and 100 mOhm | at least 45 deg | 65.1 deg | ss_cold, 10 mA, 10 mOhm | 67.9 deg | extracted blocks |
| Start-up settling to 2% | at most 250 us | 74.5 us | ff_hot, 150 Ohm | 66.6 us | extracted blocks |
| Start-up overshoot | at most 5% | 0.0% | every corner | 0.0% | extracted blocks |
| Quiescent current | at most 140 uA | 75.8 uA | tt | 75.8 uA | extracted blocks |
| Pass source-bulk forward bias, every bench of the specification | at most 0.25 V | 0.165 V | ss_cold, start-up | 0.071 V | extracted blocks |
| Whole circuit with the decoder, output error | at most 3% | 0.61% | ff_hot | 0.31% | extracted blocks |
| Model against transistors, PSR at 200 kHz | at most 3 dB | 1.02 dB | ss_cold, 1.8 V | 0.95 dB | model and extracted blocks |
| Decoder testbench failures | 0 | 0 | | 0 | Icarus |
| Decoder outputs unknown after reset | 0 | 0 | | 0 | Icarus |
| Decoder flow: violations, setup and hold slack | 0, at least 0 ns, at least 0 ns | 0, 9.54 ns, 0.231 ns | worst of ss and ff cells, 5% derate | | OpenROAD, routed |

Beyond the specification's 10 mA point the output is held over the rest of its envelope, with
rows of our own at the three corners in the same run:

| Row of our own | Limit | Worst | At | Typical (tt) |
|---|---|---|---|---|
| Output with no load and with 10 uA, 3 ms after starting at 1.5 V | 1.455 to 1.545 V | 1.5164 V | ff_hot, no load | 1.5069 V |
| Supply current with no load | at most 140 uA | 120.8 uA | ff_hot | 75.8 uA |
| Output current into a 0.5 Ohm short | 20 to 80 mA | 49.0 mA | ss_cold | 45.9 mA |
| Current limit with the output pulled to 1.2 V | at least 20 mA | 24.8 mA | ff_hot | 27.3 mA |
| Peak supply current during start-up | at most 80 mA | 50.2 mA | ss_cold, 150 Ohm | 44.2 mA |
| Current limit's loop phase margin, into the short | at least 45 deg | 80.5 deg | ff_hot | 81.1 deg |
| Load step 0.1 to 10 mA in 1 us: dip, settling to 1 mV | at most 15 mV, 30 us | 8.9 mV, 8.2 us | ff_hot | 5.8 mV, 3.2 us |
| Test sink code 0 to 7: dip, settling to 1 mV | at most 10 mV, 5 us | 6.0 mV, 1.6 us | ff_hot | 3.9 mV, 0.74 us |
| Output noise, 10 Hz to 100 kHz, 0.1 and 10 mA, every code (simulated) | at most 100 uVrms | 85.9 uVrms | ff_hot, 10 mA | 79.0 uVrms |

The input may dip or collapse under a charged output, and the reverse blocking holds it, with
rows of our own at the three corners in the same run, at 10 and 1 mA, for a brown-out to 1.2 V
for 100 us, a power-down of vin, vref and the bias in 10 and 100 us, and a power cycle in which
all three return in 10 us once the output has decayed to about 0.4 V:

| Row of our own | Limit | Worst | At | Typical (tt) |
|---|---|---|---|---|
| Drain-to-well forward bias, brown-out, power-down and power cycle | at most 0.25 V | 0.176 V | ff_hot, brown-out, 10 mA | 0.167 V |
| Source-to-well forward bias, brown-out, power-down and power cycle | at most 0.25 V | 0.132 V | ff_hot, brown-out, 10 mA | 0.124 V |
| Current back into vin, averaged from 10 us after vout passes vin | at most 1 mA | 0.22 mA | ff_hot, power-down, 1 mA | 0.0 mA |
| Overshoot and settling to 2% after the brown-out | at most 5%, 250 us | 0.0%, 22.8 us | ss_cold, 10 mA | 0.0%, 18.4 us |
| Settling to 2% after the power cycle | at most 250 us | 64.7 us | ff_hot, 10 mA | 57.7 us |
| Supply current as the output recovers from the brown-out | at most 80 mA | 63.1 mA | ss_cold, 1 mA | 50.6 mA |
| pgood low after the dip starts, back after vin returns | at most 10 us, 250 us | 1.44 us, 21.1 us | ff_hot, ss_cold | 1.29 us, 16.6 us |
| pgood held low through the dip and the power-down | at most 0.35 V | 2.3 mV | ss_cold, power-down | 1.2 mV |
| Short-circuit current against the output path's rating at 125 C | at most 66 mA | 49.0 mA | ss_cold | 45.9 mA |

pgood is not held low through the power cycle's return. The power-good comparator decides
against vref, which rises with vin, so for a few microseconds it reads a partly charged output
as good. The power-cycle bench prints pgood at up to 1.17 V (ss_cold, 10 mA) while vout is
still under 90% of its level, and no row judges it.

A leakage-tracking minimum load keeps the output within 3% with no load where the pass array
leaks most (ff and 125 C), and a sensed current limit holds start-up and a short to the input
current above, so the 1 uF output charges with about 30 mA from the input that it shares with
digital logic.

The block benches add rows of our own for the budgets that these figures rest on (error
amplifier headroom and input-pair margin, driver current, bulk offset, output resistance, phase
and current, sink and power-good figures, the pass array's saturation margin and optimum k, the
spacing of the fitted bulk codes), a line transient from 1.95 to 1.75 V and back in 1 us
(forward bias at most 0.138 V), and 30-sample mismatch rows for the output at the slow and fast
extremes, the PSR improvement, the sink, and the power-good trips and hysteresis at all three
corners. All are met at the three corners in the same run. The drawn blocks have their own
configuration, signoff/core.toml (kind analog), which passes DRC, LVS and its rows on each block
alone. The datasheet has the figures and the curves, each block's area and a picture of the
drawn blocks, and the crossings record has the grid of 47 crossings of the ranges.

### Hard macro

The blocks are placed in one drawn cell, `ferrule`, 273.5 by 279.6 um (0.076 mm2, 0.98 wide to
1 high), with every pin on met4 at the south edge in the schematic's port order and an abstract
(LEF) beside the GDS. Its own configuration, signoff/macro.toml (kind analog), checks the cell
whole with DRC, LVS against the schematic top and its blocks, the LEF check and a
capacitance-only extraction, and runs the main rows on that whole extraction. In the same run:

| Row of our own, whole extracted macro | Limit | Worst | At | Against the leaf blocks |
|---|---|---|---|---|
| PSR at 200 kHz, best code, 10 mA | at most -40 dB | -65.3 dB | tt | -0.47 to -0.05 dB |
| PSR improvement from the bulk path | at least 10 dB | 18.1 dB | ss_cold | +0.06 to +0.45 dB |
| Phase margin at 10 mA, 10 and 100 mOhm | at least 45 deg | 66.1 deg | ss_cold, 10 mOhm | -0.63 to -0.29 deg |
| Capacitance from vin, the gate, the driver's output and the well into fb, vref and the amplifier's output | at most 2 fF each | 1.08 fF | drive to ea_out | |

The last column is the whole macro less the same bench on the leaf extractions at the same
corner, the loop broken at the amplifier's input gates in both. The wiring between the blocks
moves no main figure by more than 0.5 dB or 0.7 degrees, after the driver was turned over
above the amplifier to keep the amplifier's output short (the note "Wiring between the
blocks"). The capacitance rows read the whole extraction, where vin reaches fb through 0.26 fF
and vref through 0.34 fF, and most of the 1.08 fF from the driver's output to the amplifier's
lies inside the driver. vin and vout reach their pins on straps of met4 and met5 sized for
66 mA at 125 C (the note "The output path's metal at 125 C"). A swap of the amplifier's inputs
in the top's wiring, planted as a fault, is refused by LVS.

Sign-off reports SIGNOFF PASS on all three configurations, and only SIGNOFF PASS is signed off. Every
row of the specification is built. What is not met stands in `signoff/pending`, which
`make test` prints: two rows of our own at crossings of the ranges, each with its figure and
its attempts.

## Use

The project needs these tools on the machine: ngspice 45 with XSPICE and Icarus Verilog 13 (the
d_cosim decoder runs through ngspice's ivlng), KLayout (it runs the drawing script), Magic and
Netgen (signoff runs them on the drawn blocks and the macro), OpenVAF (it compiles the model), Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the decoder's flow, on sky130hd), the
SKY130 kit under `$PDK_ROOT` (sky130A), and
`signoff`, the project's sign-off command, whose last line is its verdict. `make` installs the
Python packages (numpy, scipy, pytest, matplotlib) into `build/venv` by itself.

```
make         # generated netlists, decoder image, whole circuit with the decoder at tt
make test    # measurement tests, then signoff run on every configuration, then the pending list
```

Other targets:

| Target | What it does |
|---|---|
| `make psr CORNER=ss TEMP=125 VIN=1.8` | PSR bench at the configured corner of that process, at that temperature and supply |
| `make corners` | every specification bench at every corner |
| `make testmode` | decoder image for ngspice, then the decoder testbenches |
| `make crossings` | each block bench, the PSR bench and the envelope's benches (no load, short, limit loop, start-up, brown-out, power-down, power cycle) at the 47 crossings of the ranges, on the extracted blocks, recorded in `doc/crossings.md`, misses included |
| `make gds` | every block drawn into `build/layout` |
| `make macro` | the hard macro drawn from the blocks into `build/layout/ferrule.gds`, with its abstract `ferrule.lef` |
| `make extract` | the drawn blocks matched and extracted with capacitance only, then the macro drawn and extracted whole, their parallel fingers merged into `build/merged`, which every bench simulates |
| `make layout` | the pictures of the drawn blocks and of the macro (`doc/blocks.png`, `doc/macro.png`) and their own sign-off |
| `make model CORNER=ss` | the model fitted at one corner against the extracted transistors, its parameters and plot in `doc/` |
| `make flow` | the decoder through the OpenROAD flow into `build/flow`, with its timing at both corners |
| `make plots` | the datasheet's curves and the pictures of the drawn blocks and of the macro |

The decoder image is loaded by an absolute path that ngspice lowercases, so the checkout must
sit under a path without capitals.

## Layout of the repository

| Path | Contents |
|---|---|
| `layout/` | one drawing script a block with KLayout's database module, the drawing primitives they share in `draw.py`, `blocks.py`, which draws them all, and `ferrule.py`, which places and straps them into the hard macro and writes its LEF |
| `cells/` | one subcircuit a block (the seven of the plan, the minimum load, the current limit and the reverse blocking), the top `ferrule.spice`, and `gen_arrays.py`, which types out the pass array and the divider |
| `rtl/` | `ferrule_testmode.sv` and its make fragment |
| `model/` | the Verilog-A model and the subcircuit that gives it the macro's pins |
| `flow/` | the decoder's flow settings, constraints and timing script |
| `tb/` | the decoder's self-checking and reset testbenches |
| `benches/` | ngspice decks, the d_cosim wrapper, the system stimulus and its generator, the block benches and rows that both configurations include, the crossings configuration |
| `ferrule/` | measurements, the model's fit, the merging of extracted fingers, the loop break inside an extracted netlist and the flow's report reader in Python, tested in `tests/` |
| `signoff/` | the sign-off configurations (the specification's rows on the leaf blocks, the drawn blocks alone, and the hard macro drawn and extracted whole), the copy of the locked limits, and the pending list |
| `doc/` | datasheet with its generated table of rows, design review, crossings record, design notes, plots and their scripts |
