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
 vin ──┬────────────────┬───────────────┬──────────────────┐
       │                │ replica       │ pass array       │ bulk amplifier
 vref ─┤ ferrule_ea     │ ferrule_      │ ferrule_pass     │ ferrule_bulk_amp
 fb  ──┤ lvt PMOS 5T ───┤ driver ─gate──┤ 100 x 30 um      │ vin through cc, trim[1:0],
       │         ea_out │ NMOS CS       │ well = bulk ◄────┤ bulk_off ties the well to vin
 ibias─┤ nbias ──┐      │               │ drain = vout ────┼─────► vout ─┬─ 1 uF + ESR
       │         ├──── ferrule_sink (sink[2:0], own bias leg)          │
       │         └──── ferrule_pgood ── pgood       ferrule_divider ◄──┘
       │                 pg_tap ◄─────────────────── 57 : 3 : 40 units
 test_clk, test_data, test_load, rst_n ─► ferrule_testmode ─► bulk_off, sink[2:0]
```

Two more blocks sit beside the pass array. ferrule_minload copies one finger's off current and
sinks 150 times it from vout, so the output stays in regulation with no load when the array
leaks at 125 C. ferrule_limit senses the pass current with one finger whose drain is held at
vout and lifts the pass gate once that current passes about 27 mA.

## Results

Every figure below comes from `signoff run signoff/ferrule.toml`, run by `make test` on commit
105eaec in the working tree on 2026-12-25, the same run as the datasheet's. The pass array and
the bulk amplifier are simulated from their drawn layout, extracted with capacitance only, in
every bench. The error amplifier, the driver, the divider, the sink, the minimum load, the
current limit and the power-good comparator are still schematic netlists with estimated wire
loads. The model's row compares the model with the extracted core in the same run. Worst means
the worst corner of tt, ss_cold (ss, 1.75 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.95 V, 125 C, low).

| Row | Limit | Worst | At | Typical (tt) | Source |
|---|---|---|---|---|---|
| PSR at 200 kHz, best code, 10 mA | at most -40 dB | -65.0 dB | tt, 1.8 V | -65.0 dB | extracted core |
| PSR improvement from the bulk path | at least 10 dB | 16.8 dB | ss_cold, 1.8 V | 19.1 dB | extracted core |
| PSR at 200 kHz, stretch | at most -50 dB | -65.0 dB | tt, 1.8 V | -65.0 dB | extracted core |
| PSR at 1 MHz, stretch | at most -30 dB | -55.9 dB | ss_cold, 1.8 V | -56.9 dB | extracted core |
| Output at 1.75 V and 10 mA, 30 mismatch samples | 1.455 to 1.545 V | 1.489 V | tt | 1.489 to 1.510 V | extracted core |
| Phase margin, 0.1 and 10 mA, 10 and 100 mOhm | at least 45 deg | 59.8 deg | ss_cold, 10 mA, 10 mOhm | 62.7 deg | extracted core |
| Start-up settling to 2% | at most 250 us | 74.0 us | ff_hot, 150 Ohm | 66.6 us | extracted core |
| Start-up overshoot | at most 5% | 0.0% | every corner | 0.0% | extracted core |
| Quiescent current | at most 140 uA | 74.4 uA | tt | 74.4 uA | extracted core |
| Pass source-bulk forward bias, every bench of the specification | at most 0.25 V | 0.076 V | ss_cold, system | 0.071 V | extracted core |
| Whole circuit with the decoder, output error | at most 3% | 0.60% | ff_hot | 0.30% | extracted core |
| Model against transistors, PSR at 200 kHz | at most 3 dB | 1.50 dB | ff_hot, 1.8 V | 0.92 dB | model and extracted core |
| Decoder testbench failures | 0 | 0 | | 0 | Icarus |
| Decoder outputs unknown after reset | 0 | 0 | | 0 | Icarus |
| Decoder flow: violations, setup and hold slack | 0, at least 0 ns, at least 0 ns | 0, 9.54 ns, 0.231 ns | worst of ss and ff cells, 5% derate | | OpenROAD, routed |

Beyond the specification's 10 mA point the output is held over the rest of its envelope, with
rows of our own at the three corners in the same run:

| Row of our own | Limit | Worst | At | Typical (tt) |
|---|---|---|---|---|
| Output with no load and with 10 uA, 3 ms after starting at 1.5 V | 1.455 to 1.545 V | 1.5147 V | ff_hot, no load | 1.5068 V |
| Supply current with no load | at most 140 uA | 117.1 uA | ff_hot | 74.4 uA |
| Output current into a 0.5 Ohm short | 20 to 80 mA | 48.7 mA | ss_cold | 45.9 mA |
| Current limit with the output pulled to 1.2 V | at least 20 mA | 24.9 mA | ff_hot | 27.3 mA |
| Peak supply current during start-up | at most 80 mA | 49.5 mA | ss_cold, 150 Ohm | 44.5 mA |
| Current limit's loop phase margin, into the short | at least 45 deg | 82.3 deg | ff_hot | 83.0 deg |
| Load step 0.1 to 10 mA in 1 us: dip, settling to 1 mV | at most 15 mV, 30 us | 8.9 mV, 8.0 us | ff_hot | 5.8 mV, 3.1 us |
| Test sink code 0 to 7: dip, settling to 1 mV | at most 10 mV, 5 us | 6.0 mV, 1.6 us | ff_hot | 3.9 mV, 0.65 us |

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
corners. All are met at the three corners in the same run. The drawn core has its own
configuration, signoff/core.toml (kind analog), which passes DRC, LVS and its rows on each block
alone. The datasheet has the figures and the curves, and the crossings record has the grid of
47 crossings of the ranges.

Sign-off reports SIGNOFF PASS on both configurations, and only SIGNOFF PASS is signed off. Every
row of the specification is built. What is not met or not built stands in `signoff/pending`,
which `make test` prints: rows of our own at crossings of the ranges, each with its figure and
its attempts, and the output noise, which has no bench yet.

## Use

The project needs these tools on the machine: ngspice 45 with XSPICE and Icarus Verilog 13 (the
d_cosim decoder runs through ngspice's ivlng), KLayout (it runs the drawing script), Magic and
Netgen (signoff runs them on the drawn core), OpenVAF (it compiles the model), Yosys and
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
| `make crossings` | each block bench, the PSR bench and the envelope's benches (no load, short, limit loop, start-up) at the 47 crossings of the ranges, on the extracted core, recorded in `doc/crossings.md`, misses included |
| `make layout` | the drawn core into `build/layout`, its picture in `doc/core.png` and its own sign-off |
| `make model CORNER=ss` | the model fitted at one corner against the extracted transistors, its parameters and plot in `doc/` |
| `make flow` | the decoder through the OpenROAD flow into `build/flow`, with its timing at both corners |
| `make plots` | the datasheet's curves and the picture of the core |

The decoder image is loaded by an absolute path that ngspice lowercases, so the checkout must
sit under a path without capitals.

## Layout of the repository

| Path | Contents |
|---|---|
| `layout/` | `core.py`, which draws the pass array and the bulk amplifier with KLayout's database module |
| `cells/` | one subcircuit a block (the seven of the plan, the minimum load and the current limit), the top `ferrule.spice`, and `gen_arrays.py`, which types out the pass array and the divider |
| `rtl/` | `ferrule_testmode.sv` and its make fragment |
| `model/` | the Verilog-A model and the subcircuit that gives it the macro's pins |
| `flow/` | the decoder's flow settings, constraints and timing script |
| `tb/` | the decoder's self-checking and reset testbenches |
| `benches/` | ngspice decks, the d_cosim wrapper, the system stimulus and its generator, the block benches and rows that both configurations include, the crossings configuration |
| `ferrule/` | measurements, the model's fit and the flow's report reader in Python, tested in `tests/` |
| `signoff/` | the sign-off configurations (the whole macro, and the drawn core alone), the copy of the locked limits, and the pending list |
| `doc/` | datasheet with its generated table of rows, design review, crossings record, design notes, plots and their scripts |
