# Megmira

Megmira is an analog bias-distribution hard macro on SKY130 (sky130A, 1.8 V devices) for the SerDes lanes of an optical-link chip. A constant-gm beta multiplier on a precision off-chip resistor sets one 20 uA current. A steering tree of modified Wilson mirrors copies it into four 20 uA sinks and four 20 uA sources, decoupled by MIM capacitors so that each output holds within 2 % while lane logic shakes VDD by 50 mV at 100 MHz. A transmission-gate test mux, two window comparators and a SystemVerilog sequencer let a production tester reach and check every output, with slow switches that leave the outputs it does not test alone. A reference check raises REF_OK while R_REF holds the core current in a window, so an open or shorted R_REF is seen on chip. No trim is used.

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
   │                                                     └──▶ gate controls through control_filter, BIST_DONE, BIST_SO
 ref_check: copy of the core current against its own window ──▶ REF_OK
```

## Status of the views

| View | State | Shown by |
|---|---|---|
| Schematic | every leaf block in xschem, typed out by the scripts in xschem/; the top level in SPICE; megmira_seq cosimulated in Icarus | tests/run (each sheet equals its script's output); every bench |
| Layout | every leaf of megmira_analog (bias_core, mirror_n, mirror_p, decap_n, decap_p, test_mux, sense_res, comparator_p, comparator_n, ref_check and control_filter), drawn in Magic by one script each in layout/, with common-centroid rows, dummies and guard rings; the macro is not placed, so the routes between blocks are still estimates in the top level | `make layout` |
| DRC | the eleven drawn blocks: no error in Magic's full rules or in KLayout's deck; density rules not run; Magic's antenna check, run once outside CI on each block as drawn (bias_core, test_mux, ref_check and control_filter again on this release's GDS), finds no violation | `signoff run` on each block's own configuration in CI |
| LVS | the eleven drawn blocks match their schematics device for device; a missing drain strap planted in mirror_n is caught | the same runs |
| Extraction | the eleven drawn blocks, capacitance only, simulated in their own benches and in every whole-macro bench; the kit buffers of the fixture and of the cosimulation's outputs are extracted from the kit's own layout, so signoff labels every whole-macro value "configured" and none "schematic" | the same runs, and `signoff run` on signoff/megmira.toml, walk.toml and ref_ok_open.toml |
| Model | megmira_model.sv in model/, with its parameters fitted from block simulations at each corner by model/extract.py, R_REF as an input, REF_OK as an output with its delays fitted, the supply followed down to its dropout, start-up timed from EN and the supply both good, and an error on unknown inputs only while powered and enabled; its defaults are generated from the tt fit; megmira_seq passes its self-checking bench around it | the model and logic benches in `signoff run signoff/megmira.toml`; tests/run (fit and error cases, the model's own checks in Icarus, the defaults against their generator) |
| Flow | megmira_seq through the stock OpenROAD flow on sky130hd, routed with no violation and with positive setup and hold slack at a slow and a fast corner with a 5 % derate; megmira_seq leaves no output unknown in or after reset | the flow and logic benches in `signoff run signoff/megmira.toml` |
| Datasheet | doc/datasheet.rst, with its plots in doc/plots/ | `make plots` (outside CI) |

## Results

The table below comes from `make test` on commit bd9a598 (32.2 minutes with the runs of the range decks beside it), in which every one of the fourteen configurations ended SIGNOFF PASS: signoff/megmira.toml with every row met and its four fault entries caught, walk and ref_ok_open, and the configurations of the eleven drawn blocks with their faults. The commits after it change documents, the priorities of the configurations in the Makefile, where the whole macro's cells are listed, and the sweep's end of ref_check's own bench (100 uA in place of 150 uA, over the same points up to there). `.ci/run` on a clean clone of commit 7413bf9 with an empty HOME reproduced every value of the table (its own check of the tables passed) in 25.4 minutes, with every configuration SIGNOFF PASS. In every whole-macro row every leaf of the macro and every kit cell of the fixture is simulated as drawn and extracted, with the routes between blocks as estimates in the top level. Corners: tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high), ff (1.98 V, 100 C, low).

<!-- results: written by doc/tables.py from the run's values -->

| Configuration | Row | Limit | tt | ss | ff | View | Status |
|---|---|---|---|---|---|---|---|
| megmira | main_typical | 19 to 21 uA | 19.99 to 20.03 |  |  | configured | met |
| megmira | main | 15 to 30 uA | 19.99 to 20.03 | 18.65 to 18.67 | 23.92 to 24.02 | configured | met |
| megmira | gm | 0.85 to 1.15 | 1.007 | 1.01 | 1.008 | configured | met |
| megmira | supply | at most 1.5 % | 0.2613 to 0.3042 | 0.3033 to 0.3616 | 0.1869 to 0.2456 | configured | met |
| megmira | supply_stretch | at most 0.5 % (stretch) | 0.2613 to 0.3042 | 0.3033 to 0.3616 | 0.1869 to 0.2456 | configured | met (stretch) |
| megmira | ripple | at most 2 % | 0.4387 to 0.9942 | 0.3545 to 0.8969 | 0.3985 to 0.8046 | configured | met |
| megmira | rout | at least 5 MOhm |  | 66.67 to 79.37 |  | configured | met |
| megmira | rout_stretch | at least 20 MOhm (stretch) |  | 66.67 to 79.37 |  | configured | met (stretch) |
| megmira | mismatch | at most 4 %, 50 samples | 0.0008439 to 1.651 |  |  | configured | met |
| megmira | startup | at most 5 us | 0 | 0 | 0 | configured | met |
| megmira | power | at most 0.9 mW | 0.2863 |  |  | configured | met |
| megmira | selftest_pass | at least 8 | 8 | 8 | 8 | configured | met |
| megmira | selftest_cycles | at most 128 cycles | 114 | 114 | 114 | configured | met |
| megmira | stability_wilson | at least 60 deg | 78.74 to 81.31 | 79.45 to 81.77 | 78.11 to 82.19 | configured | met |
| megmira | stability_core | at most 0.9 | 0.6176 | 0.6202 | 0.6167 | configured | met |
| megmira | model | at most 2 % | 0.02426 to 0.02774 |  |  | configured | met |
| megmira | logic_bench | at most 0 | 0 |  |  | configured | met |
| megmira | logic_checks | at least 8 | 21 |  |  | configured | met |
| megmira | logic_reset | at most 0 | 0 |  |  | configured | met |
| megmira | flow_routed | at most 0 | 0 |  |  | configured | met |
| megmira | flow_setup_slow | at least 0 ns | 77.85 |  |  | configured | met |
| megmira | flow_hold_slow | at least 0 ns | 0.523 |  |  | configured | met |
| megmira | flow_setup_fast | at least 0 ns | 79.2 |  |  | configured | met |
| megmira | flow_hold_fast | at least 0 ns | 0.108 |  |  | configured | met |
| megmira | startup_enable | at most 5 us | 1.076 to 1.259 | 1.481 to 1.696 | 1.073 to 1.099 | configured | met |
| megmira | model_corners | at most 2 % (stretch) | 0.02426 to 0.02774 | 0.01278 to 0.01597 | 0.02131 to 0.08342 | configured | met (stretch) |
| megmira | model_core_current | 19 to 21 uA | 19.98 |  |  | configured | met |
| megmira | model_low_supply | at most 2 % | 0.05443 to 0.0561 | 0.0085 to 0.008787 | 0.1334 to 0.1895 | configured | met |
| megmira | model_dropout | at most 2 % | 0.05756 to 0.08679 | 0.004436 to 0.02339 | 0.1332 to 0.2193 | configured | met |
| megmira | model_rref_open | at most 2 % | 0.02476 to 0.02824 | 0.01278 to 0.01651 | 0.02172 to 0.08468 | configured | met |
| megmira | model_rref_short | at most 2 % | 0.02476 to 0.02824 | 0.01278 to 0.01651 | 0.02172 to 0.08468 | configured | met |
| megmira | logic_overlap | at least 4 cycles | 4 | 4 | 4 | configured | met |
| megmira | glitch | at most 2 % | 0.8961 | 0.8193 | 0.965 | configured | met |
| megmira | model_ref_ok | at most 0 | 0 | 0 | 0 | configured | met |
| megmira | model_ref_ok_rise | at most 0.3 us | 0 to 0.095 | 0 to 0.098 | 0 to 0.103 | configured | met |
| megmira | model_ref_ok_fall | at most 0.3 us | 0 | 0 | 0 | configured | met |
| megmira | model_defaults | at most 0 | 0 |  |  | configured | met |
| megmira | ref_ok_fault | at most 5 us | 0 to 0.3907 | 0 to 0.5966 | 0 to 0.1878 | configured | met |
| megmira | ref_ok_good | at least 1 | 1 | 1 | 1 | configured | met |
| megmira | ref_ok_disabled | at most 0.01 uA | 0.0001178 | 9.2e-5 | 0.0005318 | configured | met |
| bias_core | gm | 0.95 to 1.05 | 1.006 | 1.01 | 1.005 | layout | met |
| comparator_n | offset | -15 to 15 mV, 50 samples | -9.47 to 7.98 |  |  | layout | met |
| comparator_p | offset | -15 to 15 mV, 50 samples | -9.119 to 8.362 |  |  | layout | met |
| control_filter | resistance | 0.95 to 1.05 | 1 | 1 | 1 | layout | met |
| decap_n | line_capacitance | 0.95 to 1.05 | 1.012 | 1.01 to 1.011 | 1.013 to 1.014 | layout | met |
| decap_p | line_capacitance | 0.95 to 1.05 | 1.012 to 1.013 | 1.01 to 1.011 | 1.013 to 1.014 | layout | met |
| mirror_n | error | at most 1 % | 0.00115 | 0.0064 | 0.00595 | layout | met |
| mirror_p | error | at most 1 % | 0.00545 | 0.0123 | 0.08799 | layout | met |
| ref_check | threshold_low | 5 to 17 uA | 8.825 | 7.225 | 13.03 | layout | met |
| ref_check | threshold_high | 30 to 150 uA | 50.23 | 40.52 | 73.38 | layout | met |
| ref_check | threshold_low_mismatch | 5 to 17 uA, 50 samples | 7.675 to 9.675 |  | 11.57 to 13.97 | layout | met |
| ref_check | threshold_high_mismatch | 30 to 150 uA, 50 samples | 43.62 to 56.73 |  | 65.78 to 80.83 | layout | met |
| ref_ok_open | ref_ok_open | at most 0.5 | 1.85e-5 | 8.612e-6 | 1.746e-5 | configured | met |
| sense_res | resistance | 0.95 to 1.05 | 1 | 1 | 1 | layout | met |
| test_mux | leakage | at most 100 nA |  |  | 7.865 to 51.08 | layout | met |
| test_mux | sink_node | at most 25 fF | 24.48 | 24.13 | 23.69 | layout | met |
| walk | glitch_walk | at most 2 % | 0.7053 | 0.4194 | 0.9173 | configured | met |

<!-- end of results -->

The table is written by doc/tables.py from the run's own values (build/signoff/NAME/spec/values.csv and report.json), and `make test` fails where the committed table differs from the run it has just made. The rows of signoff/megmira.toml that do not come from the specification (startup_enable, the model rows after model_corners, logic_overlap, glitch and the ref_ok rows), the rows of walk and ref_ok_open, and each leaf's own rows are the project's own. The View column gives signoff's own label: "configured" for the configurations of the whole macro, in which every leaf and every kit cell of the fixture is simulated from its drawn layout (the logic and flow benches of signoff/megmira.toml carry that label too, although they run the RTL and the routed sequencer), and "layout" for a drawn leaf on its own bench. No value is labelled "schematic".

Mismatch moves every output together as well as apart. Over the 50 samples at tt the mean of the sinks lies between 18.74 and 20.95 uA and that of the sources between 18.67 and 21.51 uA (from `make plots` on commit 57e7af5), because the core and the Wilson masters carry their own mismatch, so an untrimmed part can leave the 19 to 21 uA window that the specification sets for the nominal device.

Five planted faults, each a patch in tests/faults/ applied to a copy, stand in seven [[fault]] entries: the two lines of decap_n exchanged at their pins in sheet and layout (must fail stability_wilson), M2 of the core with two of its four units in sheet and layout (must fail gm, in a second entry the model's core current, and gm of signoff/bias_core.toml), the sequencer's output counter stopping at 6 (must fail the logic bench), a sink drain strap left out of the mirror_n script (must fail LVS of signoff/mirror_n.toml), and the lower threshold's source of ref_check with one unit of its two in sheet and layout (must fail threshold_low of signoff/ref_check.toml).

Runs outside CI are listed with their figures in the datasheet and the design notes, each with its command: the compliance, supply-current, noise, pin and RREF-capacitance decks of the datasheet, the crossings of the passives against the transistors (`make crossings`), and the REF_OK, selftest and walk decks at every crossing of process, supply and temperature (`bash benches/range.sh BENCH`).

signoff/pending lists every row and part that is not met or not built yet, with its reason. CI prints it after each run.

## Use

These commands cover the normal work:

| Command | What it does |
|---|---|
| `make main` | builds the netlists and the cosimulation image, then runs the main bench at tt and prints the eight output currents |
| `make test` | builds everything, runs the project's own checks (tests/run), then `signoff run` on each configuration in signoff/ (the whole macro on every core with the walk and open-reference configurations beside it at the same priority, and ref_check and the other drawn blocks at a lower priority), prints every log and signoff/pending, checks the documents' results tables against the run, and fails on SIGNOFF FAIL or a table that differs |
| `make layout` | draws every leaf in Magic into build/layout/ |
| `make crossings` | runs main, gm, stability and selftest once each with the passives at the other end from the transistors, at both ends of the supply, outside CI |
| `make plots` | simulates the datasheet curves through `signoff sim` and draws them into doc/plots/, outside CI (about 20 minutes on 2 cores) |
| `bash benches/range.sh BENCH [JOBS] [CONFIGURATION]` | runs one bench at every crossing of tt, ss and ff with 1.62 V and 1.98 V and 0 C and 100 C, outside CI, and prints its figures |
| `python3 doc/tables.py write` | writes the results tables of the README, the datasheet and the design review from the last run in build/signoff |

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
| BIST_DONE, BIST_SO | digital out | self-test finished, held until reset; pass/fail word, output 0 first, repeated until reset once BIST_DONE is high |
| REF_OK | digital out | high while R_REF holds the core current inside the reference check's window; low with R_REF open or shorted, and with EN low |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the scripts that type them out (gen_*.py), xschemrc |
| spice/ | megmira.spice, the hand-written top level, and megmira_logic.spice, the sequencer's cosimulation wrapper |
| rtl/ | megmira_seq.sv, the sequencer, and its cosimulation wrapper module |
| tb/ | the self-checking sequencer testbench around the model, the reset test, their shared check counters and the script that runs both (the logic bench) |
| flow/ | the OpenROAD flow configuration, SDC and hooks of megmira_seq, the script that runs it into build/flow/ (the flow bench) and its report reader |
| model/ | megmira_model.sv, the real-number model, and megmira_model_defaults.svh, its defaults, generated by extract.py from megmira_model_tt.params; extract.py, the model bench, with the block decks it fits from and the Icarus runner |
| layout/ | one Magic script for each drawn block, and draw.tcl, the drawing primitives that they share |
| benches/ | ngspice decks, one per bench, the shared board, tester and lane fixture, the measurement scripts that the decks source (benches/measure), the datasheet decks (benches/datasheet), the crossings run, and the corners of the range runs (range_corners.inc, range.sh) |
| signoff/ | megmira.toml, the locked megmira.limits.toml, walk.toml and ref_ok_open.toml, one configuration for each drawn block, pending |
| tests/ | the project's own checks (tests/run), measurement cases on known signals (tests/cases/measure), counter and overlap-meter cases of the logic bench (tests/cases/logic), written flow reports (tests/cases/flow), model fit and error cases and the model's own checks (tests/cases/model), a small run for the table writer (tests/cases/tables), planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes, the writer of their results tables (tables.py), and the datasheet plots with the script that draws them (doc/plots) |

The schematics are generated: each .sch file carries the name of the script in xschem/ that wrote it, and tests/run checks that the committed files equal the scripts' output. Edit the script, then run it with `python3 xschem/gen_NAME.py xschem`.

The datasheet, with the electrical characteristics, test modes, layout and the behaviour that a user must know, is [doc/datasheet.rst](doc/datasheet.rst).
