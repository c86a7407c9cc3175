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
   │                                                     └──▶ gate controls, BIST_DONE, BIST_SO
 ref_check: copy of the core current against its own window ──▶ REF_OK
```

## Status of the views

| View | State | Shown by |
|---|---|---|
| Schematic | every leaf block in xschem, typed out by the scripts in xschem/; the top level in SPICE; megmira_seq cosimulated in Icarus | tests/run (each sheet equals its script's output); every bench |
| Layout | every leaf of megmira_analog (bias_core, mirror_n, mirror_p, decap_n, decap_p, test_mux, sense_res, comparator_p, comparator_n and ref_check), drawn in Magic by one script each in layout/, with common-centroid rows, dummies and guard rings; the macro is not placed, so the routes between blocks are still estimates in the top level | `make layout` |
| DRC | the ten drawn blocks: no error in Magic's full rules or in KLayout's deck; density rules not run; Magic's antenna check, run once outside CI, finds no violation on any of them | `signoff run` on each block's own configuration in CI |
| LVS | the ten drawn blocks match their schematics device for device; a missing drain strap planted in mirror_n is caught | the same runs |
| Extraction | the ten drawn blocks, capacitance only, simulated in their own benches and in every whole-macro bench | the same runs, and `signoff run signoff/megmira.toml` |
| Model | megmira_model.sv in model/, with its parameters fitted from block simulations at each corner by model/extract.py, R_REF as an input, REF_OK as an output, the supply followed down to its dropout, and an error on unknown inputs; megmira_seq passes its self-checking bench around it | the model and logic benches in `signoff run signoff/megmira.toml`; tests/run (fit and error cases, the model's own checks in Icarus) |
| Flow | megmira_seq through the stock OpenROAD flow on sky130hd, routed with no violation and with positive setup and hold slack at a slow and a fast corner with a 5 % derate; megmira_seq leaves no output unknown in or after reset | the flow and logic benches in `signoff run signoff/megmira.toml` |
| Datasheet | doc/datasheet.rst, with its plots in doc/plots/ | `make plots` (outside CI) |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit c0af9bf with an empty HOME, in a new temporary folder, which took 26.3 minutes. A last run on a clean clone of commit f7887ea, which gives the macro every core and changes only documents besides, passed in 25.4 minutes with the same figures. All eleven configurations ended SIGNOFF PASS: signoff/megmira.toml with every row met and its five planted faults caught, and the configurations of the ten drawn blocks. In the whole-macro rows every leaf of the macro is simulated as drawn and extracted, with the routes between blocks as estimates in the top level. The benches printed each of the eight outputs; a range gives the least and the greatest. Corners: tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high), ff (1.98 V, 100 C, low).

| Row | Limit | tt | ss | ff | View | Status |
|---|---|---|---|---|---|---|
| main_typical, output current | 19 to 21 uA | 19.99 to 20.03 | | | extracted | met |
| main, output current | 15 to 30 uA | 19.99 to 20.03 | 18.65 to 18.67 | 23.92 to 24.02 | extracted | met |
| gm, replica gm times R_REF | 0.85 to 1.15 | 1.007 | 1.010 | 1.008 | extracted | met |
| supply, change from 1.62 V to 1.98 V | at most 1.5 % | 0.26 to 0.30 | 0.30 to 0.36 | 0.19 to 0.25 | extracted | met |
| supply_stretch | at most 0.5 % | as above | as above | as above | extracted | met |
| ripple, 2 ns after each edge | at most 2 % | 0.45 to 1.03 | 0.36 to 0.92 | 0.40 to 0.82 | extracted | met |
| rout, ss, 100 C, 1.62 V | at least 5 MOhm | | 67.6 to 79.4 | | extracted | met |
| rout_stretch | at least 20 MOhm | | 67.6 to 79.4 | | extracted | met |
| mismatch, 50 samples, against group mean | at most 4 % | 1.62 worst | | | extracted | met |
| startup, 10 us and 1 ms ramps to 1.62 V and 1.98 V | at most 5 us | 0 | 0 | 0 | extracted | met |
| startup_enable, EN low then high at a steady supply | at most 5 us | 1.08 to 1.26 | 1.50 to 1.70 | 1.07 to 1.10 | extracted | met |
| power, quiescent | at most 0.9 mW | 0.279 | | | extracted | met |
| selftest_pass | at least 8 bits | 8 | 8 | 8 | extracted | met |
| selftest_cycles, to the last bit of the word read after BIST_DONE | at most 128 | 114 | 114 | 114 | extracted | met |
| glitch, worst move of an unselected output through the test path | at most 2 % | 0.92 | 0.93 | 1.05 | extracted | met |
| stability_wilson, phase margin | at least 60 deg | 78.7, 81.3 | 79.5, 81.8 | 78.1, 82.2 | extracted | met |
| stability_core, loop gain | at most 0.9 | 0.618 | 0.620 | 0.611 | extracted | met |
| ref_ok_fault, REF_OK low with R_REF open or shorted, from EN and in operation | at most 5 us | 0 to 1.22 | 0 to 1.08 | 0 to 0.96 | extracted | met |
| ref_ok_good, REF_OK high at 2.76 and 3.06 kOhm | 1 | 1 | 1 | 1 | extracted | met |
| ref_ok_disabled, ref_check's supply current with EN low | at most 0.01 uA | 0.00006 | 0.00004 | 0.0034 | extracted | met |
| bias_core gm, the core alone | 0.95 to 1.05 | 1.006 | 1.010 | 1.005 | extracted (bias_core alone) | met |
| decap_n line capacitance against its schematic | 0.95 to 1.05 | 1.012 | 1.011 | 1.014 | extracted (decap_n alone) | met |
| decap_p line capacitance against its schematic | 0.95 to 1.05 | 1.013 | 1.011 | 1.014 | extracted (decap_p alone) | met |
| mirror_n error, each sink against the input, 1.1 V from VSS | at most 1 % | 0.0012 | 0.0064 | 0.0060 | extracted (mirror_n alone) | met |
| mirror_p error, each source against the input, 1.1 V from VDD | at most 1 % | 0.0055 | 0.0123 | 0.0880 | extracted (mirror_p alone) | met |
| sense_res, each resistor against its schematic | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | extracted (sense_res alone) | met |
| comparator_p offset, 50 samples, 3 sigma about the mean | -15 to 15 mV | -9.1 to 8.4 | | | extracted (comparator_p alone) | met |
| comparator_n offset, 50 samples, 3 sigma about the mean | -15 to 15 mV | -9.5 to 8.0 | | | extracted (comparator_n alone) | met |
| test_mux leakage, one output's pad and sense gates, off | at most 100 nA | | | 51.1 (sink), 7.9 (source) | extracted (test_mux alone) | met |
| test_mux sink node inside the block | at most 25 fF | 24.4 | 24.0 | 23.6 | extracted (test_mux alone) | met |
| ref_check lower threshold, core current | 5 to 17 uA | 10.8 | 8.8 | 16.2 | extracted (ref_check alone) | met |
| ref_check upper threshold, core current | 30 to 150 uA | 49.8 | 39.4 | 73.7 | extracted (ref_check alone) | met |
| model, against the transistors | at most 2 % at tt | 0.024 to 0.028 | 0.013 to 0.016 | 0.022 to 0.083 | model against extracted | met (ss and ff printed by model_corners) |
| model_core_current, the model's core current | 19 to 21 uA | 19.98 | | | model, from the extracted bias_core | met |
| model_low_supply, at 1.60 V | at most 2 % | 0.056 | 0.009 | 0.190 | model against extracted | met |
| model_dropout, at the fitted dropout supply | at most 2 % | 0.087 | 0.023 | 0.219 | model against extracted | met |
| model_rref_open and model_rref_short | at most 2 % | 0.028 | 0.017 | 0.085 | model against extracted | met |
| model_ref_ok, R_REF values where the model's REF_OK differs | 0 | 0 | 0 | 0 | model against extracted | met |
| logic_bench, logic_checks | 0 failures, at least 8 checks | 0, 18 | | | RTL around the model | met |
| logic_reset, unknown outputs in and after reset | 0 | 0 | | | RTL | met |
| flow_routed, route violations | 0 | 0 | | | routed layout | met |
| flow setup slack, slow and fast | at least 0 ns | 77.85, 79.20 | | | routed layout | met |
| flow hold slack, slow and fast | at least 0 ns | 0.523, 0.108 | | | routed layout | met |

The rows from bias_core down to ref_check are the drawn blocks' own rows, and glitch, the ref_ok rows and the model rows below model_core_current are the project's own, on top of the specification. The decap figures give the worst line of each block. A startup figure of 0 means that every output was already within 1 % of its final value when the supply ramp passed 1.62 V. A ref_ok_fault figure of 0 means that REF_OK never rose after EN with R_REF open or shorted. The self-test reads sense voltages of 0.50 V (both polarities) at tt, 0.52 V at ss and 0.54 V at ff. The drawn blocks measure 22398 um2 (bias_core), 5656 um2 (mirror_n), 21837 um2 (mirror_p), 7071 um2 (decap_n), 10414 um2 (decap_p), 13837 um2 (test_mux), 855 um2 (sense_res), 1497 um2 (comparator_p), 1062 um2 (comparator_n) and 9012 um2 (ref_check).

Mismatch moves every output together as well as apart. Over the 50 samples at tt the mean of the sinks lies between 18.74 and 20.95 uA and that of the sources between 18.67 and 21.51 uA (from `make plots`), because the core and the Wilson masters carry their own mismatch, so an untrimmed part can leave the 19 to 21 uA window that the specification sets for the nominal device.

Five planted faults, each a patch in tests/faults/ applied to a copy, stand in seven [[fault]] entries, and CI found each entry caught: the two lines of decap_n exchanged at their pins in sheet and layout (must fail stability_wilson), M2 of the core with two of its four units in sheet and layout (must fail gm, in a second entry the model's core current, and gm of signoff/bias_core.toml), the sequencer's output counter stopping at 6 (must fail the logic bench), a sink drain strap left out of the mirror_n script (must fail LVS), and the lower threshold's source of ref_check with one unit of its two in sheet and layout (must fail ref_ok_fault).

Runs outside CI, among them the compliance, supply-current and feed-headroom decks of the datasheet and the crossings of the passives against the transistors (`make crossings`), are listed with their figures in the datasheet and the design notes, each with its command.

signoff/pending lists every row and part that is not met or not built yet, with its reason. CI prints it after each run. It is empty in this release.

## Use

These commands cover the normal work:

| Command | What it does |
|---|---|
| `make main` | builds the netlists and the cosimulation image, then runs the main bench at tt and prints the eight output currents |
| `make test` | builds everything, runs the project's own checks (tests/run), then `signoff run` on each configuration in signoff/, the whole macro on every core and the drawn blocks beside it at a lower priority, prints every log and signoff/pending, and fails on SIGNOFF FAIL |
| `make layout` | draws every leaf in Magic into build/layout/ |
| `make crossings` | runs main, gm, stability and selftest once each with the passives at the other end from the transistors, at both ends of the supply, outside CI |
| `make plots` | simulates the datasheet curves through `signoff sim` and draws them into doc/plots/, outside CI (about 20 minutes on 2 cores) |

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
| model/ | megmira_model.sv, the real-number model; extract.py, the model bench, with the block decks it fits from and the Icarus runner |
| layout/ | one Magic script for each drawn block, and draw.tcl, the drawing primitives that they share |
| benches/ | ngspice decks, one per bench, the shared board, tester and lane fixture, the measurement scripts that the decks source (benches/measure), the datasheet decks (benches/datasheet), and the crossings run |
| signoff/ | megmira.toml, the locked megmira.limits.toml, one configuration for each drawn block (bias_core, decap_n, decap_p, mirror_n, mirror_p), pending |
| tests/ | the project's own checks (tests/run), measurement cases on known signals (tests/cases/measure), counter cases of the logic bench (tests/cases/logic), written flow reports (tests/cases/flow), model fit and error cases and the model's own checks (tests/cases/model), planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes, and the datasheet plots with the script that draws them (doc/plots) |

The schematics are generated: each .sch file carries the name of the script in xschem/ that wrote it, and tests/run checks that the committed files equal the scripts' output. Edit the script, then run it with `python3 xschem/gen_NAME.py xschem`.

The datasheet, with the electrical characteristics, test modes, layout and the behaviour that a user must know, is [doc/datasheet.rst](doc/datasheet.rst).
