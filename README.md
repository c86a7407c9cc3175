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

## Results

Every figure below comes from the schematic view (xschem leaves with estimated wire loads, the top level in SPICE, the sequencer cosimulated in Icarus) and from one run: the `signoff run signoff/megmira.toml` that `make test` made inside `.ci/run` on a clean clone of commit e655bf6 (SIGNOFF OPEN, 14 of 23 spec items met, the other 9 listed in signoff/pending). The benches printed each of the eight outputs; the range gives the least and the greatest. No block is drawn yet, so no figure comes from an extracted layout, and ripple and output resistance, which the specification wants extracted, are judged on the schematic until the mirrors are drawn. Corners: tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high), ff (1.98 V, 100 C, low).

| Row | Limit | tt | ss | ff | View | Status |
|---|---|---|---|---|---|---|
| main_typical, output current | 19 to 21 uA | 19.86 to 20.00 | | | schematic | met |
| main, output current | 15 to 30 uA | 19.86 to 20.00 | 18.47 to 18.66 | 23.75 to 23.91 | schematic | met |
| gm, replica gm times R_REF | 0.85 to 1.15 | 1.001 | 1.001 | 0.999 | schematic | met |
| supply, change from 1.62 V to 1.98 V | at most 1.5 % | 0.26 to 0.30 | 0.30 to 0.36 | 0.19 to 0.23 | schematic | met |
| supply_stretch | at most 0.5 % | as above | as above | as above | schematic | met |
| ripple, 2 ns after each edge | at most 2 % | 0.47 to 0.93 | 0.72 to 0.74 | 0.23 to 0.78 | schematic | met; extracted view pending |
| rout, ss, 100 C, 1.62 V | at least 5 MOhm | | 67.6 to 74.6 | | schematic | met; extracted view pending |
| rout_stretch | at least 20 MOhm | | 67.6 to 74.6 | | schematic | met; extracted view pending |
| mismatch, 50 samples, against group mean | at most 4 % | 1.55 worst | | | schematic | met |
| startup, 10 us and 1 ms ramps to 1.62 V and 1.98 V | at most 5 us | 0 | 0 | 0 | schematic | met |
| startup_enable, EN low then high at a steady supply | at most 5 us | 0.91 to 1.05 | 1.28 to 1.45 | 0.98 to 1.02 | schematic | met |
| power, quiescent | at most 0.9 mW | 0.273 | | | schematic | met |
| selftest_pass | at least 8 bits | 8 | 8 | 8 | schematic | met |
| selftest_cycles | at most 128 | 107 | 107 | 107 | schematic | met |
| stability_wilson, phase margin | at least 60 deg | 78.7, 80.8 | 79.4, 81.3 | 78.0, 81.0 | schematic | met |
| stability_core, loop gain | at most 0.9 | 0.614 | 0.613 | 0.623 | schematic | met |
| model, against the transistors | at most 2 % | | | | | pending (not built) |
| logic_bench, logic_checks, logic_reset | 0 failures, 8 checks, 0 unknown | | | | | pending (not built) |
| flow_routed, flow setup and hold slack | 0 violations, no negative slack | | | | | pending (not built) |

A startup figure of 0 means that every output was already within 1 % of its final value when the supply ramp passed 1.62 V. The main bench also prints the headroom of each feed (VDS - VDSAT of its worst device): 0.073 V and 0.126 V at tt, 0.072 V and 0.086 V at ss, 0.086 V and 0.150 V at ff, for the P and N feed. The self-test reads sense voltages of 0.50 V (both polarities) at tt, 0.52 V and 0.51 V at ss and 0.54 V at ff.

Mismatch moves every output together as well as apart. Over the 50 samples at tt the sinks spread with a sigma of 0.48 uA and the sources with 0.80 uA around 20 uA, mostly from the core and the Wilson masters, so an untrimmed part can leave the 19 to 21 uA window that the specification sets for the nominal device.

Runs outside CI that cross a corner with the other end of the supply, and the mismatch samples taken at ss, are listed with their figures in the design notes, section "Crossings run outside CI".

signoff/pending lists every row and part that is not met or not built yet, with its reason. CI prints it after each run.

## Use

Two commands cover the normal work:

| Command | What it does |
|---|---|
| `make main` | builds the netlists and the cosimulation image, then runs the main bench at tt and prints the eight output currents |
| `make test` | builds everything, runs the project's own checks (tests/run), then `signoff run` on each configuration in signoff/, prints signoff/pending, and fails on SIGNOFF FAIL |

The project needs these tools, all part of the machine image it runs on: `signoff` (the sign-off command), ngspice with XSPICE and its Icarus bridge, xschem, Icarus Verilog, Yosys with read_slang, and the sky130A kit under `$PDK_ROOT`. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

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
| benches/ | ngspice decks, one per bench, and the shared board, tester and lane fixture |
| signoff/ | megmira.toml, the locked megmira.limits.toml, pending |
| tests/ | the project's own checks |
| doc/ | design review, design notes |

The schematics are generated: each .sch file carries the name of the script in xschem/ that wrote it, and tests/run checks that the committed files equal the scripts' output. Edit the script, then run it with `python3 xschem/gen_NAME.py xschem`.
