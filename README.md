# Megmira

Megmira is an analog bias-distribution hard macro on SKY130 (sky130A, 1.8 V devices) for the SerDes lanes of an optical-link chip. A constant-gm beta multiplier on a precision off-chip resistor sets one 20 uA current. A steering tree of modified Wilson mirrors copies it into four 20 uA sinks and four 20 uA sources, decoupled by MIM capacitors so that each output holds within 2 % while lane logic shakes VDD by 50 mV at 100 MHz. A transmission-gate test mux, two window comparators and a SystemVerilog sequencer let a production tester reach and check every output. No trim is used.

```
 RREF pad ── R_REF (off chip) ── board ground
   │
 bias_core ──P feed 20 uA──▶ mirror_n (Wilson master) ══ NA, NB ══▶ 4 sink stacks ───┐
   │   EN   ──N feed 20 uA──▶ mirror_p (Wilson master) ══ PA, PB ══▶ 4 source stacks ─┤
   │                         decap_n (MIM to VSS)      decap_p (MIM to VDD)            │
   │                         2 NMOS comparator tails   2 PMOS comparator tails         │
   │                                                                      test_mux ──▶ ISNK[3:0], ISRC[3:0]
   │                                                                        │    └──▶ TEST_PAD
   │                             sense_res: 25 kOhm to VSS (sources), to VDD (sinks) ◀┘
   │      VTH_SRC_LO/HI ─▶ comparator_p x2 on SENSE_SRC   VTH_SNK_LO/HI ─▶ comparator_n x2 on SENSE_SNK
   │                                   └──────────▶ megmira_seq ◀── CLK, RST_N, BIST_EN, TEST_EN, TEST_SEL, TEST_ROUTE
   │                                                     └──▶ gate controls, BIST_DONE, BIST_SO
```

## Status of the views

| View | State | Shown by |
|---|---|---|
| Schematic | every leaf block in xschem, typed out by the scripts in xschem/; the top level in SPICE; megmira_seq cosimulated in Icarus | tests/run (each sheet equals its script's output); every bench |
| Layout | mirror_n and mirror_p drawn in Magic by layout/mirror_n.tcl and layout/mirror_p.tcl, in common centroid with dummies and a guard ring; the other leaves are not drawn | `make layout` |
| DRC | mirror_n and mirror_p: no error in Magic's full rules or in KLayout's deck; antenna and density rules not run | `signoff run` on signoff/mirror_n.toml and signoff/mirror_p.toml in CI |
| LVS | mirror_n and mirror_p match their schematics; a missing drain strap planted in mirror_n is caught | the same runs |
| Extraction | mirror_n and mirror_p, capacitance only, simulated in their own benches and in every whole-macro bench | the same runs, and `signoff run signoff/megmira.toml` |
| Model | megmira_model.sv in model/, with its parameters fitted from block simulations at each corner by model/extract.py; within 0.03 % of the transistors at tt; megmira_seq passes its self-checking bench around it | the model and logic benches in `signoff run signoff/megmira.toml`; tests/run (fit and error cases, the model's own checks in Icarus) |
| Flow | megmira_seq through the stock OpenROAD flow on sky130hd, routed with no violation and with positive setup and hold slack at a slow and a fast corner with a 5 % derate; megmira_seq leaves no output unknown after reset | the flow and logic benches in `signoff run signoff/megmira.toml` |
| Datasheet | doc/datasheet.rst, with its plots in doc/plots/ | `make plots` (outside CI) |

## Results

The circuit figures below come from one run: `.ci/run` on a clean clone of commit ebb347c with an empty HOME (`signoff run` on signoff/megmira.toml ended SIGNOFF OPEN with 14 of 23 spec items met and the other 9, the model, logic and flow rows not built then, in signoff/pending; signoff/mirror_n.toml and signoff/mirror_p.toml ended SIGNOFF PASS; 13 minutes in all). The circuits, layouts and benches are unchanged since. The model rows come from `signoff sim signoff/megmira.toml model --corner C` on commit 48c05e4, the logic rows from `signoff sim signoff/megmira.toml logic` on commit 0a44c6c and the flow rows from `signoff sim signoff/megmira.toml flow` on the flow files of commit b7ea961. In the whole-macro rows, mirror_n and mirror_p are simulated as drawn and extracted and every other block as its schematic, which the View column calls extracted (signoff's own table labels these rows "on the schematic", because most blocks are still schematic). The benches printed each of the eight outputs; a range gives the least and the greatest. Corners: tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high), ff (1.98 V, 100 C, low).

| Row | Limit | tt | ss | ff | View | Status |
|---|---|---|---|---|---|---|
| main_typical, output current | 19 to 21 uA | 20.00 to 20.04 | | | extracted | met |
| main, output current | 15 to 30 uA | 20.00 to 20.04 | 18.66 to 18.68 | 23.91 to 24.03 | extracted | met |
| gm, replica gm times R_REF | 0.85 to 1.15 | 1.008 | 1.010 | 1.008 | extracted | met |
| supply, change from 1.62 V to 1.98 V | at most 1.5 % | 0.26 to 0.30 | 0.30 to 0.36 | 0.19 to 0.24 | extracted | met |
| supply_stretch | at most 0.5 % | as above | as above | as above | extracted | met |
| ripple, 2 ns after each edge | at most 2 % | 0.54 to 0.99 | 0.42 to 0.79 | 0.54 to 0.88 | extracted | met |
| rout, ss, 100 C, 1.62 V | at least 5 MOhm | | 67.6 to 74.6 | | extracted | met |
| rout_stretch | at least 20 MOhm | | 67.6 to 74.6 | | extracted | met |
| mismatch, 50 samples, against group mean | at most 4 % | 1.71 worst | | | extracted | met |
| startup, 10 us and 1 ms ramps to 1.62 V and 1.98 V | at most 5 us | 0 | 0 | 0 | extracted | met |
| startup_enable, EN low then high at a steady supply | at most 5 us | 1.05 to 1.20 | 1.45 to 1.63 | 1.00 to 1.04 | extracted | met |
| power, quiescent | at most 0.9 mW | 0.274 | | | extracted | met |
| selftest_pass | at least 8 bits | 8 | 8 | 8 | extracted | met |
| selftest_cycles | at most 128 | 107 | 107 | 107 | extracted | met |
| stability_wilson, phase margin | at least 60 deg | 78.6, 81.3 | 79.3, 81.7 | 77.9, 82.1 | extracted | met |
| stability_core, loop gain | at most 0.9 | 0.618 | 0.621 | 0.623 | extracted | met |
| mirror_n error, each sink against the input, 1.1 V from VSS | at most 1 % | 0.0012 | 0.0064 | 0.0060 | extracted (mirror_n alone) | met |
| mirror_p error, each source against the input, 1.1 V from VDD | at most 1 % | 0.0055 | 0.0123 | 0.0880 | extracted (mirror_p alone) | met |
| model, against the transistors | at most 2 % at tt | 0.023 to 0.028 | 0.012 to 0.016 | 0.022 to 0.182 | model against extracted | met (ss and ff printed, not gated) |
| model_core_current, the model's core current | 19 to 21 uA | 19.99 | | | model, from the bias_core schematic | met |
| logic_bench, logic_checks | 0 failures, at least 8 checks | 0, 13 | | | RTL around the model | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL | met |
| flow_routed, route violations | 0 | 0 | | | routed layout | met |
| flow setup slack, slow and fast | at least 0 ns | 77.97, 79.28 | | | routed layout | met |
| flow hold slack, slow and fast | at least 0 ns | 0.480, 0.097 | | | routed layout | met |

A startup figure of 0 means that every output was already within 1 % of its final value when the supply ramp passed 1.62 V. The main bench also prints the headroom of each feed (VDS - VDSAT of its worst device): 0.073 V and 0.126 V at tt, 0.072 V and 0.084 V at ss, 0.086 V and 0.150 V at ff, for the P and N feed. The self-test reads sense voltages of 0.50 V (both polarities) at tt, 0.52 V at ss and 0.54 V and 0.55 V at ff. mirror_n measures 139.2 um by 40.6 um (5656 um2) and mirror_p 233.4 um by 90.5 um (21123 um2).

Mismatch moves every output together as well as apart. Over the 50 samples at tt the mean of the sinks lies between 19.32 and 21.33 uA and that of the sources between 18.71 and 21.54 uA (from `make plots`), because the core and the Wilson masters carry their own mismatch, so an untrimmed part can leave the 19 to 21 uA window that the specification sets for the nominal device.

Four planted faults are [[fault]] entries in signoff/megmira.toml and signoff/mirror_n.toml, each a patch in tests/faults/ applied to a copy: the NA decoupling moved onto NB (must fail stability_wilson), M2 of the core with half its units (must fail gm, and in a second entry the model's core current), the sequencer's output counter stopping at 6 (must fail the logic bench), and a sink drain strap left out of the mirror_n script (must fail LVS).

Runs outside CI, the crossings of the passives against the transistors (`make crossings`) among them, are listed with their figures in the design notes.

Runs outside CI, the crossings of the passives against the transistors (`make crossings`) among them, are listed with their figures in the design notes.

signoff/pending lists every row and part that is not met or not built yet, with its reason. CI prints it after each run.

## Use

These commands cover the normal work:

| Command | What it does |
|---|---|
| `make main` | builds the netlists and the cosimulation image, then runs the main bench at tt and prints the eight output currents |
| `make test` | builds everything, runs the project's own checks (tests/run), then `signoff run` on each configuration in signoff/, prints signoff/pending, and fails on SIGNOFF FAIL |
| `make layout` | draws mirror_n and mirror_p in Magic into build/layout/ |
| `make crossings` | runs main, gm, stability and selftest once each with the passives at the other end from the transistors, at both ends of the supply, outside CI |
| `make plots` | simulates the datasheet curves through `signoff sim` and draws them into doc/plots/, outside CI (20 minutes on 2 cores) |

The project needs these tools, all part of the machine image it runs on: `signoff` (the sign-off command), ngspice with XSPICE and its Icarus bridge, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

`make plots` also needs matplotlib, which the Python registry serves: `python3 -m pip install matplotlib`. It reads the layouts with the klayout module that python3 has on the machine image.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 C to 100 C |
| RREF | analog | pad to the off-chip reference resistor (2.91 kOhm, 0.1 %) |
| ISNK[3:0] | analog | 20 uA sinks |
| ISRC[3:0] | analog | 20 uA sources |
| TEST_PAD | analog | one output current or one sense node, for the tester |
| VTH_SRC_LO, VTH_SRC_HI, VTH_SNK_LO, VTH_SNK_HI | analog | window thresholds from the tester |
| EN | digital in | macro enable, active high |
| CLK, RST_N | digital in | 10 MHz sequencer clock; reset, asynchronous assert and synchronous release |
| BIST_EN | digital in | runs the self-test once after reset release |
| TEST_EN, TEST_SEL[2:0], TEST_ROUTE | digital in | manual test mode; TEST_SEL 0 to 3 are the sinks, 4 to 7 the sources; a running self-test overrides all three until BIST_DONE |
| BIST_DONE, BIST_SO | digital out | self-test finished; pass/fail word, output 0 first |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the scripts that type them out (gen_*.py), xschemrc |
| spice/ | megmira.spice, the hand-written top level, and megmira_logic.spice, the sequencer's cosimulation wrapper |
| rtl/ | megmira_seq.sv, the sequencer, and its cosimulation wrapper module |
| tb/ | the self-checking sequencer testbench around the model, the reset test, their shared check counters and the script that runs both (the logic bench) |
| flow/ | the OpenROAD flow configuration, SDC and hooks of megmira_seq, the script that runs it into build/flow/ (the flow bench) and its report reader |
| model/ | megmira_model.sv, the real-number model; extract.py, the model bench, with the block decks it fits from and the Icarus runner |
| layout/ | the Magic scripts that draw mirror_n and mirror_p |
| benches/ | ngspice decks, one per bench, the shared board, tester and lane fixture, the measurement scripts that the decks source (benches/measure), and the crossings run |
| signoff/ | megmira.toml, the locked megmira.limits.toml, mirror_n.toml and mirror_p.toml for the drawn blocks, pending |
| tests/ | the project's own checks (tests/run), measurement cases on known signals (tests/cases/measure), counter cases of the logic bench (tests/cases/logic), written flow reports (tests/cases/flow), model fit and error cases and the model's own checks (tests/cases/model), planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes, and the datasheet plots with the script that draws them (doc/plots) |

The schematics are generated: each .sch file carries the name of the script in xschem/ that wrote it, and tests/run checks that the committed files equal the scripts' output. Edit the script, then run it with `python3 xschem/gen_NAME.py xschem`.

The datasheet, with the electrical characteristics, test modes, layout and the behaviour that a user must know, is [doc/datasheet.rst](doc/datasheet.rst).
