Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and
worked concrete cases by hand. A second reading of the plan and the specification added
four cases (10 to 13). Each case below was fixed in the plan or the circuit. The last column
names the run or the printed figure that shows it handled now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PMOS Wilson master without headroom at ss, 0 C, 1.62 V: with the top devices' wells
       at VDD, PA falls below VSS and the sources collapse to about 11 uA.
     - high
     - Every PMOS top device sits in its own n-well tied to its source, is wide and in weak
       inversion, and uses the 2 to 4 um length bin. Bottom overdrive near 0.08 V (PMOS) and
       0.1 V (NMOS), feeds at about 0.1 V VDSAT per device.
     - the feed deck (benches/datasheet/feed.sp, schematic view, outside CI) gives each
       feed's VDS - VDSAT: 0.072 V (P feed) and 0.084 V (N feed) at ss, 0 C, 1.62 V; the main
       row in CI at every corner
   * - 2
     - Source mismatch budgeted with the NMOS Pelgrom coefficient: 48 um2 PMOS devices spread
       1.8 % each, so the 4 % row fails over 200 draws.
     - high
     - PMOS output bottom devices of at least 400 um2, NMOS of at least 100 um2. The larger
       gate capacitance is counted in C(PB) and in the PA decoupling.
     - mismatch row in CI, 50 samples at tt
   * - 3
     - gm row fails on a square-law basis with M2's bulk at VSS (gm R_REF = 0.83), and the hot
       current approaches 30 uA in strong inversion.
     - high
     - M1 in moderate inversion (IC 1 to 3, L of at least 2 um), K chosen from a DC sweep at
       typical for gm R_REF = 1.00, R_REF chosen afterwards for 20 uA.
     - gm row at every corner and main row at ff, in CI
   * - 4
     - The pad capacitance shorts R_REF above about 20 MHz, where the core's positive-feedback
       loop gain rises toward sqrt(K) and passes 0.9.
     - high
     - A MIM of at least 3 pF from the core's PMOS gate line to VDD sets a dominant pole below
       the pad zero at every corner.
     - stability_core row in CI at every corner, with the ESD diodes and the pad
       capacitance
   * - 5
     - Ripple terms add up to 1.85 to 1.94 % at ss, 0 C: the sink output node (40 fF) follows
       the lane's slew, and wrong-rail coupling on NB adds 0.7 to 0.8 %.
     - medium
     - Sink output node inside the macro at most 25 fF (lane gate at the pin, minimum pad and
       sense gates) and wrong-rail coupling at most 0.3 % of each line's decoupling, NB and
       PB shielded by their own rail.
     - ripple row in CI at every corner, with every leaf extracted
   * - 6
     - At ss the supply sits on its lower limit, so a start-up crossing measured at the pin
       never fires, and a ripple wave centred there leaves the specified range.
     - medium
     - Start-up time counts from the source ramp passing 1.62 V (its end at 1.62 V). The
       ripple wave stays inside 1.62 to 1.98 V.
     - startup and ripple benches, as defined
   * - 7
     - The ss start-up runs end at 1.62 V, so the hard case (slow, ramped to 1.98 V, current
       within 1 % while VDD is still near 1.63 V) is never run.
     - medium
     - The start-up row ramps to 1.62 V and to 1.98 V at every corner, and the supply budget
       is 0.5 %.
     - startup row, 12 runs: every output within 1 % as the ramp passes 1.62 V, also at ss
       ramped to 1.98 V
   * - 8
     - A cascoded PMOS comparator tail has no headroom under a common source near 1.34 V at
       ss, 0 C, 1.62 V.
     - low
     - Each tail is a single long device gated from PB or NB, and the PMOS pair's n-well is
       tied to its common source.
     - selftest rows in CI at ss
   * - 9
     - Mismatch samples seemed to be missing at ss and ff.
     - none
     - Not a fault. The row names no corners, so its samples run at tt.
     - mismatch at ss, 50 samples, run outside CI (design notes)
   * - 10
     - Source stacks: the n-well of each PMOS top device, tied to the node between the two
       devices, adds well-to-substrate and drain-junction charge that a 50 mV supply step
       must move through that node. Estimated at 3.6 to 5 % of the output 2 ns after an edge,
       and invisible on a schematic.
     - high
     - The output stacks' top devices have their n-well on VDD, so no well charge reaches an
       output. The two master top devices keep source-tied wells for headroom, with their
       well capacitance as an estimated load on the schematic.
     - ripple row in CI at every corner
   * - 11
     - The self-test only ever expects all-pass, so a comparator stuck at its pass level is
       invisible. At ff, 1.98 V an NMOS-input five-transistor stage cannot pull its output
       below its common source, near 1.0 V.
     - high
     - The comparator_n output stage is designed for the full sense range. The selftest
       bench also runs with both windows above and below the sense voltage and reports zero
       pass bits unless exactly the expected bits fail.
     - selftest_pass row at every corner: the words with windows above and below are 240
       (sinks) and 15 (sources), and with 15 uA diverted from output 1 of each polarity 221,
       exactly the expected failing bits
   * - 12
     - No run restarts the core by EN at a steady supply. A start-up branch that only fires
       on a supply ramp leaves every output at zero after the first disable.
     - high
     - The start-up branch works at a constant supply. After each ramp has settled the
       startup bench pulses EN low and high.
     - startup_enable row in CI at every corner and ramp
   * - 13
     - Manual mode and self-test can both be selected, and the plan gave no priority. Only if
       the self-test wins is the word correct.
     - medium
     - A running self-test overrides TEST_EN, TEST_SEL and TEST_ROUTE until BIST_DONE.
     - selftest bench runs the self-test with TEST_EN held high; logic bench: with TEST_EN,
       TEST_SEL and TEST_ROUTE held at a pad request and output 6 failing, the word has bit
       6 alone clear, every output is sensed and TEST_PAD stays open until BIST_DONE

Review of the drawing work
--------------------------

Before the mirrors were drawn, the plan for the drawing and closing work was read again by a
reviewer outside the design, who worked cases by hand, and the netlists and benches were
read for the same purpose. Cases 14 to 21 came from that reading. Cases 17 and 18 belong to
the model. These cases and those above carry this document's own numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The mirror_p sheet held an ideal capacitor, the 252 fF bottom-plate estimate of the
       PA and PB decoupling, so its LVS could not pass. Deleting it would drop that load
       from every whole-macro bench while decap_p stays schematic.
     - high
     - The estimate sits in decap_p beside its MIMs, and decap_p has a VSS port for it. The
       mirror sheets hold no ideal element.
     - LVS of mirror_p (match); stability and ripple benches on the extracted mirrors
   * - 15
     - A top-row end dummy sharing an output's drain diffusion with its gate on the rail is
       not a shorted dummy: LVS keeps it and fails, and its junction lands on the output.
     - medium
     - Every dummy has drain, gate, source and body on the off rail, and top-row dummies
       have their own diffusion.
     - LVS of mirror_n and mirror_p (match, shorted dummies dropped)
   * - 16
     - The benches' own measurements had no tests, so a swapped sign or a measure that keeps
       its old value would pass unseen.
     - medium
     - Each measurement is an ngspice script in benches/measure, sourced by its bench and
       by cases in tests/cases/measure with a known answer, both orders of a worst, and a
       missing input that must stop ngspice. The cases found that the pass count passed with
       no list of expected words, now mended (design notes).
     - tests/run: the measurement cases (tests/cases/measure) and the cases of the model
       bench's parameter fits and model error (tests/cases/model)
   * - 17
     - A model bench that lists only the cells it fits cannot run the whole macro in the
       same command.
     - medium
     - The model bench lists all nine leaf cells and no parent, and includes the top
       level in its own whole-macro deck.
     - model row at tt and the stretch row model_corners in CI
   * - 18
     - One fault entry cannot show both gm and a model figure moving.
     - low
     - The M2 slip gets two named entries with one patch.
     - faults core_m2_half_gm (row gm) and core_m2_half_model (row model_core_current)
   * - 19
     - The passives were never crossed with the transistors: the sense resistor, the RREF
       pad capacitance and the MIMs at one end and the MOS at the other move the window,
       the core loop and the ripple terms apart.
     - medium
     - ``make crossings`` runs main, gm, stability and selftest at ss with the passives
       low and at ff with them high, each at 1.62 V and 1.98 V.
     - the crossings run, recorded in the design notes
   * - 20
     - bias_core's sheet placed its devices in list order on a grid, so the core loop could
       only be followed through its labels.
     - low
     - The sheet places each branch as a column, and one sheet writer serves the three
       generators.
     - reading the sheet; tests/run checks each sheet against its generator
   * - 21
     - The README gave no view-by-view state, so a reader could not tell which figures rest
       on a drawn and extracted block.
     - low
     - The README keeps a status table of the views beside the table of rows.
     - the README

Review of the signed-off macro
------------------------------

Once the specification was signed off, the landed layout, model, logic and documents were
reviewed again, and the plan for the work beyond the specification was read. The findings
are numbered as in that review (Megmira design review, section "Review of the signed-off
macro and of the work beyond the specification"). CI below means the release run whose values fill the results table at the end of this
document.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Closing the pad-to-sense gate and an output's sense gate on one edge throws the
       output's drain.
     - high
     - Pad-to-sense gate first, the output's sense gate three cycles later and only on a
       sense node free of outputs for three cycles, and the reverse on leaving. Every
       switch now turns on over 0.1 to 0.3 us, and a manual change holds both paths of
       the output for four cycles.
     - logic bench in CI, check of the sense order at every cycle; glitch rows of the
       selftest deck (glitch) and of the walk deck (glitch_walk) at every corner in CI
   * - 18
     - The three TEST_SEL bits were synchronised one by one, so a change from 3 to 4 could
       read as 7 for one cycle.
     - medium
     - TEST_EN, TEST_ROUTE and TEST_SEL are taken only after two equal synchronised
       samples.
     - logic bench, case with one select bit late across a clock edge, both routes and
       both ways: no gate of a third output moves (logic bench in CI)
   * - 19
     - C2, the estimate of the core MIM's bottom plate, would be counted twice once
       bias_core is drawn, and route estimates would leave the whole-macro rows after
       placement.
     - medium
     - C2 left the sheet when bias_core was drawn, and so did CBP and the line wire
       estimates of the decaps. The route estimates stay until the macro is placed.
     - every whole-macro row in CI, with bias_core, both mirrors and both decaps
       extracted; the route include comes with placement
   * - 20
     - A fixed band on a drawn capacitor or resistor fails on the kit's own spread.
     - medium
     - Each extracted line is compared with its own schematic at the same corner, within
       5 %.
     - decap_n, decap_p and sense_res rows in CI at tt, ss and ff
   * - 21
     - CI would pass 30 minutes with the configurations one after another.
     - medium
     - The whole macro runs on every core, with the drawn blocks one after another beside
       it at a lower priority. REF_OK has a short deck of the core and its detector, the
       glitch figure comes from the selftest deck, and each leaf's row runs on that leaf.
     - CI time; each configuration's and each bench's time in the design notes
   * - 22
     - mirror_p tied no substrate of its own.
     - high
     - A p+ ring on VSS around mirror_p's n-wells.
     - mirror_p SIGNOFF PASS in CI; its extraction names no untied substrate node
   * - 23
     - mirror_n's top devices differed in finger count between schematic and layout.
     - low
     - The sheet draws four fingers, as the layout.
     - reading both; LVS in CI
   * - 24
     - The model gave zero current below 1.62 V.
     - high
     - The model follows a supply sweep made in the same run down to its dropout supply,
       where the first output has left 1 % of its 1.62 V value.
     - rows model_low_supply and model_dropout at every corner in CI
   * - 25
     - Unknown inputs gave zero current silently in the model.
     - high
     - X or Z on EN or a gate control, and a supply, temperature or R_REF that is not a
       number, stop the run; a supply or temperature out of range warns.
     - tests/run, one model run for each of these cases, judged by its exit status,
       message or warning count
   * - 26
     - Six of eleven sequencer mutants passed the logic bench.
     - medium
     - Checks of the exact cycle count, a sink above its window, BIST_SO before the shift,
       BIST_DONE held, and make before break across each edge.
     - logic bench in CI; eight scratch mutants run outside CI, seven caught and one
       equivalent on every pin (design notes)
   * - 27
     - The reset test missed registers without reset and X reached in a branch.
     - medium
     - Reset with the clock stopped, a reset in the middle of the self-test, outputs
       judged in reset.
     - reset test in CI, 0 unknown outputs; scratch copies without a reset value give 1,
       8 and 18
   * - 28
     - The self-test word was on BIST_SO only ahead of BIST_DONE.
     - medium
     - The word stays on BIST_SO, repeated, until reset.
     - logic bench (held word in all four self-tests) and the selftest deck, which reads
       the word after BIST_DONE: selftest_pass at every corner in CI
   * - 29
     - The datasheet's output voltage condition was wrong, and compliance was missing.
     - medium
     - Compliance measured at tt, ss and ff, and the condition set to the lane load's own
       operating point.
     - benches/datasheet/compliance.sp and operating.sp, run outside CI at each corner;
       figures in the datasheet
   * - 30
     - Figures in the review table and the README were stale.
     - low
     - Every figure from this release's CI run or a named run outside CI.
     - the README, the datasheet and this document, read against CI
   * - 31
     - The self-test moves the outputs that it does not test.
     - high
     - Each switch turns on slowly (two weak inverters and a MOS capacitor on each of its
       gates), so the output meets the sense node over 0.1 to 0.3 us and its lane takes up
       the difference, in place of holding the sense node near the lane voltage. The
       selected lane's own peak was 219 uA at tt before.
     - glitch rows of the selftest deck (glitch) and of the walk deck (glitch_walk) at
       every corner in CI

Changes after the review
------------------------

The circuit departs from the reviewed plan in the points below. They have not been
through a separate review by readers outside the design; each stands with the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason and coverage
   * - The output stacks' PMOS top devices have their n-well on VDD; only the master's two
       top devices keep wells tied to their sources.
     - Case 10. ripple at every corner, the feed deck's margins and the source currents of
       main at ss.
   * - bias_core brings its PMOS gate line out as PG and PG1, mirror_n and mirror_p bring the
       gate of Q1 out as NB1 and PB1, and the top level joins each pair.
     - The stability bench opens each loop on the real cells instead of a copy.
   * - Each comparator has a gain stage that copies its load before the output inverter.
     - Case 11. selftest rows at every corner.
   * - The self-test takes 107 cycles to BIST_DONE, one more than planned, for a start cycle
       after reset release, and the word is read after BIST_DONE.
     - selftest_cycles at every corner, 114 cycles to the word's last bit against 128.
   * - Q4 (MT1) of mirror_p has its n-well on VDD, as in the output tops. Only Q3 (MT2)
       keeps a well tied to its source.
     - The copy error of the sources, 1.10 % at ss and 1.15 % at ff with Q4 on its own
       well, against the 1 % of the mirror_p row. The mirror_p row at every corner, the feed
       deck's margins and the source currents of the main bench.
   * - decap_p has a VSS port, for the bottom-plate estimate of its MIMs, and keeps it for
       its own substrate tie now that the estimate has gone with the drawing.
     - Case 14. stability at every corner.
   * - Every test switch has a slow driver of its own (two weak inverters and a MOS
       capacitor on each gate) in place of a minimum inverter, and the sequencer holds both
       paths of an output for four cycles on a manual change, where the plan had one.
     - Findings 17 and 31. The glitch row at every corner; the logic bench; ripple at every
       corner with the lane switches driven slowly.
   * - The sink pad and sense switches' pmos are 0.6 um long, and each lane nmos is drawn
       with one finger.
     - The test_mux leakage row at ff (the schematic gave 103.8 nA against 100 nA) and the
       kit generator's gate contacts at L 0.15 um. test_mux's own rows.
   * - ref_check, a tenth leaf, drives a new output REF_OK.
     - The reference check of the plan's modes. Rows ref_ok_fault, ref_ok_good,
       ref_ok_disabled and model_ref_ok at every corner, the planted fault
       ref_check_low_source, and ref_check's own threshold rows.
   * - control_filter, an eleventh leaf, puts a 9.9 kOhm res_high_po bar in series with
       each of the 26 test-path controls between megmira_seq and test_mux.
     - A reset during a selection switches three controls at once, and at ff, 1.98 V, 0 C
       their charge moved VDD far enough to throw every source by 2.33 % (walk deck at that
       crossing). control_filter's own row; glitch_walk and glitch at every corner in CI and
       the walk and selftest decks at every crossing outside CI (design notes).

Review of the drawn leaves, the test path and REF_OK
----------------------------------------------------

With every leaf drawn and signed off, the landed layouts, circuits and benches, logic and
model, and documents were reviewed again, with runs of the reviewers' own against a
clean-clone CI run (Megmira design review, section "Review of the drawn leaves, the
glitch-free test path and REF_OK"). One reviewer then read the plan for the placed macro
against these findings (cases 51 to 55). Cases 32, 51 and 55 come with the placed macro and
are open in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The leaves do not fit the planned outline, and none is ready to be placed: wells and
       taps reach the cell boxes, and ports of bias_core, mirror_p and test_mux end inside
       their blocks.
     - medium
     - Outline of at most 140,000 um2; each leaf gets a boundary with its wells inside and
       every port on metal at its edge.
     - open: comes with the placed macro
   * - 33
     - bias_core's PG capacitor was drawn with full top-plate contact cover, so its
       extraction counted 224.9 fF from PG to VDD beside the MIM device.
     - low
     - C1 is drawn with the contact cover of the decap columns (the middle fifth of each
       cell).
     - bias_core's extraction: 87.7 fF from PG to VDD (``signoff extract
       signoff/bias_core.toml``); the gm and stability rows in CI
   * - 34
     - The N feed sat outside the NMOS common centroid of the core.
     - medium
     - MFN is split into two one-finger halves, MFNA and MFNB, at the ends of the row
       M2A M2B M1 M2C M2D, inside its dummies.
     - layout/bias_core.tcl; LVS of bias_core; the main and gm rows in CI
   * - 35
     - TEST_PAD ran beside both sense buses and coupled 19.5 fF into SENSE_SNK and 20.0 fF
       into SENSE_SRC.
     - low
     - A VSS track on metal2 runs between the pad bus and each sense bus, tied to the
       row's ring at both ends.
     - test_mux's extraction: 2.15 fF (SENSE_SNK) and 2.67 fF (SENSE_SRC) from TEST_PAD;
       test_mux's rows and the glitch rows in CI
   * - 36
     - ref_check's matched devices were not in common centroid.
     - low
     - MUP, MPA, MPB and MWP interleaved about MPB's centre, MRB's fingers on both sides of
       MRA.
     - ref_check's threshold rows over mismatch samples in CI
   * - 37
     - ref_check's lower threshold was sized without mismatch, so a false REF_OK low was a
       parts-per-million event hot and fast.
     - medium
     - MCN, MUN and MWN have four times their gate area and MUP eight units. With every
       ratio kept 10 of 50 samples at ff still lay above 17 uA, so MCP has five fingers and
       MWP 34 units, and the lower threshold sits about a fifth lower (design notes).
     - ref_check's threshold rows over 50 samples at tt and ff in CI
   * - 38
     - The glitch deck stepped round a reset during a selection.
     - medium
     - The walk deck resets once while source 3 sits on its sense node. A reset returns
       every gate through the same slow drivers as a normal change, all at once, because
       the gate registers must be known in reset with the clock stopped.
     - glitch_walk at every corner in CI; the walk deck at every crossing of process, supply
       and temperature outside CI (design notes)
   * - 39
     - The glitch figure missed the last self-test, and only outputs 0 and 4 went to the
       pad.
     - medium
     - Both glitch figures run to the end of their runs; the walk deck takes outputs 0, 3,
       4 and 7 to the pad and to their sense nodes.
     - glitch and glitch_walk at every corner in CI
   * - 40
     - The digital outputs drove no next stage.
     - low
     - REF_OK, BIST_DONE and BIST_SO each drive a pad of 2 pF and a tester pin of 5 pF
       behind 50 Ohm in the fixture.
     - every whole-macro bench in CI; the datasheet's pin table
   * - 41
     - Every word the logic bench checked read the same both ways.
     - medium
     - A fourth copy with sink 1 low and source 1 high gives 221 (187 backwards), checked
       bit by bit.
     - logic bench in CI; a scratch mutant that shifts output 7 first is caught (design
       notes)
   * - 42
     - The four-cycle hold of both paths was never checked.
     - medium
     - The harness measures the shortest overlap of two gates of one output outside reset
       and the self-test, and prints it.
     - logic bench and the row logic_overlap in CI; scratch mutants with a hold of two
       cycles and a counter restarted by the lane gate alone are caught (design notes)
   * - 43
     - The request debounce was never exercised.
     - medium
     - A case from normal mode with TEST_EN and TEST_SEL[2] 1 ns before an edge and
       TEST_SEL[1:0] 1 ns after it.
     - logic bench in CI; scratch mutants without the debounce and with a debounce that
       loads the unconfirmed stage are caught (design notes)
   * - 44
     - The model stopped an SoC simulation on a normal power-up.
     - medium
     - Gate controls are judged only while the supply is up and EN is high; REF_OK is low
       while disabled and known at every time.
     - the model's own checks in tests/run, with a power-up from 0 V and the sequencer in
       reset
   * - 45
     - The model's start-up and REF_OK timing were not the transistors'.
     - medium
     - One start-up timer from EN and the supply both good, restarted when the supply
       returns; REF_OK's delays fitted in the same run; defaults written from the tt fit.
     - rows model_ref_ok_rise, model_ref_ok_fall and model_defaults in CI; the model's own
       checks; tests/run compares the defaults with their generator
   * - 46
     - Every whole-macro figure was labelled as met on the schematic, because the kit
       buffer of the fixture was simulated from SPICE.
     - high
     - sky130_fd_sc_hd__buf_2 is a cell of the configuration, extracted from the kit's own
       layout.
     - signoff's table in CI: the View column of the results table
   * - 47
     - Document figures were stale.
     - medium
     - The results tables of the README, the datasheet and this document are written by
       doc/tables.py from the run's values, and ``make test`` fails where they differ.
     - ``make test``; tests/run checks the table writer on a known run
   * - 48
     - An integrator could not use the datasheet alone.
     - high
     - Pin table, output noise at three corners, the largest RREF capacitance, VTH_* in
       mission mode, the outputs with EN low, the area.
     - the datasheet, with the runs named there; the outline and LEF come with the placed
       macro
   * - 49
     - What REF_OK guarantees was not stated.
     - medium
     - The datasheet states REF_OK as a gross-fault detector with its thresholds at each
       corner and over mismatch; an open R_REF is held for 200 us. The crossings showed
       REF_OK high with R_REF open at 1.98 V and 0 C, so the lower decision is now held on
       the dips of the open core's oscillation.
     - ref_ok_open's row in CI; the REF_OK deck at every crossing outside CI (design
       notes); the datasheet
   * - 50
     - CI passed 30 minutes.
     - medium
     - The manual walk and the long open case run in configurations of their own beside
       the macro; the selftest deck keeps the self-test runs and the two readings.
     - CI time (design notes)
   * - 51
     - The placed layout could be drawn before its leaves, or left stale.
     - high
     - The placed layout depends on every leaf layout.
     - open: comes with the placed macro
   * - 52
     - The repairs would push CI past 30 minutes.
     - medium
     - The walk deck and the long open case in configurations of their own; the ref_check
       fault aimed at ref_check's own lower-threshold row.
     - CI time (design notes)
   * - 53
     - Enlarging only the lower window's devices moves the upper threshold below the
       operating point.
     - medium
     - MWP scales with MCP and MUP (34 units, the upper threshold within 3 % of where it
       was), and MCN, MUN and MWN stay equal.
     - ref_ok_good at every corner and ref_check's threshold rows in CI
   * - 54
     - The model's whole-macro runs would skip the placed macro.
     - low
     - The model bench lists megmira_analog beside the leaves.
     - open: comes with the placed macro
   * - 55
     - Stacking the decoupling over the mirrors saves less than planned.
     - low
     - decap_p over mirror_p, decap_n beside mirror_n.
     - open: comes with the placed macro

Results
-------

The values of the release run, as signoff printed them, with the view that signoff gives
each value. The run is named in the README.

.. results: written by doc/tables.py from the run's values

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - tt
     - ss
     - ff
     - View
     - Status
   * - megmira
     - main_typical
     - 19 to 21 uA
     - 19.99 to 20.03
     - ..
     - ..
     - configured
     - met
   * - megmira
     - main
     - 15 to 30 uA
     - 19.99 to 20.03
     - 18.65 to 18.67
     - 23.92 to 24.02
     - configured
     - met
   * - megmira
     - gm
     - 0.85 to 1.15
     - 1.007
     - 1.01
     - 1.008
     - configured
     - met
   * - megmira
     - supply
     - at most 1.5 %
     - 0.2613 to 0.3042
     - 0.3033 to 0.3616
     - 0.1869 to 0.2456
     - configured
     - met
   * - megmira
     - supply_stretch
     - at most 0.5 % (stretch)
     - 0.2613 to 0.3042
     - 0.3033 to 0.3616
     - 0.1869 to 0.2456
     - configured
     - met (stretch)
   * - megmira
     - ripple
     - at most 2 %
     - 0.4387 to 0.9942
     - 0.3545 to 0.8969
     - 0.3985 to 0.8046
     - configured
     - met
   * - megmira
     - rout
     - at least 5 MOhm
     - ..
     - 66.67 to 79.37
     - ..
     - configured
     - met
   * - megmira
     - rout_stretch
     - at least 20 MOhm (stretch)
     - ..
     - 66.67 to 79.37
     - ..
     - configured
     - met (stretch)
   * - megmira
     - mismatch
     - at most 4 %, 50 samples
     - 0.0008439 to 1.651
     - ..
     - ..
     - configured
     - met
   * - megmira
     - startup
     - at most 5 us
     - 0
     - 0
     - 0
     - configured
     - met
   * - megmira
     - power
     - at most 0.9 mW
     - 0.2863
     - ..
     - ..
     - configured
     - met
   * - megmira
     - selftest_pass
     - at least 8
     - 8
     - 8
     - 8
     - configured
     - met
   * - megmira
     - selftest_cycles
     - at most 128 cycles
     - 114
     - 114
     - 114
     - configured
     - met
   * - megmira
     - stability_wilson
     - at least 60 deg
     - 78.74 to 81.31
     - 79.45 to 81.77
     - 78.11 to 82.19
     - configured
     - met
   * - megmira
     - stability_core
     - at most 0.9
     - 0.6176
     - 0.6202
     - 0.6167
     - configured
     - met
   * - megmira
     - model
     - at most 2 %
     - 0.02426 to 0.02774
     - ..
     - ..
     - configured
     - met
   * - megmira
     - logic_bench
     - at most 0
     - 0
     - ..
     - ..
     - configured
     - met
   * - megmira
     - logic_checks
     - at least 8
     - 21
     - ..
     - ..
     - configured
     - met
   * - megmira
     - logic_reset
     - at most 0
     - 0
     - ..
     - ..
     - configured
     - met
   * - megmira
     - flow_routed
     - at most 0
     - 0
     - ..
     - ..
     - configured
     - met
   * - megmira
     - flow_setup_slow
     - at least 0 ns
     - 77.85
     - ..
     - ..
     - configured
     - met
   * - megmira
     - flow_hold_slow
     - at least 0 ns
     - 0.523
     - ..
     - ..
     - configured
     - met
   * - megmira
     - flow_setup_fast
     - at least 0 ns
     - 79.2
     - ..
     - ..
     - configured
     - met
   * - megmira
     - flow_hold_fast
     - at least 0 ns
     - 0.108
     - ..
     - ..
     - configured
     - met
   * - megmira
     - startup_enable
     - at most 5 us
     - 1.076 to 1.259
     - 1.481 to 1.696
     - 1.073 to 1.099
     - configured
     - met
   * - megmira
     - model_corners
     - at most 2 % (stretch)
     - 0.02426 to 0.02774
     - 0.01278 to 0.01597
     - 0.02131 to 0.08342
     - configured
     - met (stretch)
   * - megmira
     - model_core_current
     - 19 to 21 uA
     - 19.98
     - ..
     - ..
     - configured
     - met
   * - megmira
     - model_low_supply
     - at most 2 %
     - 0.05443 to 0.0561
     - 0.0085 to 0.008787
     - 0.1334 to 0.1895
     - configured
     - met
   * - megmira
     - model_dropout
     - at most 2 %
     - 0.05756 to 0.08679
     - 0.004436 to 0.02339
     - 0.1332 to 0.2193
     - configured
     - met
   * - megmira
     - model_rref_open
     - at most 2 %
     - 0.02476 to 0.02824
     - 0.01278 to 0.01651
     - 0.02172 to 0.08468
     - configured
     - met
   * - megmira
     - model_rref_short
     - at most 2 %
     - 0.02476 to 0.02824
     - 0.01278 to 0.01651
     - 0.02172 to 0.08468
     - configured
     - met
   * - megmira
     - logic_overlap
     - at least 4 cycles
     - 4
     - 4
     - 4
     - configured
     - met
   * - megmira
     - glitch
     - at most 2 %
     - 0.8961
     - 0.8193
     - 0.965
     - configured
     - met
   * - megmira
     - model_ref_ok
     - at most 0
     - 0
     - 0
     - 0
     - configured
     - met
   * - megmira
     - model_ref_ok_rise
     - at most 0.3 us
     - 0 to 0.095
     - 0 to 0.098
     - 0 to 0.103
     - configured
     - met
   * - megmira
     - model_ref_ok_fall
     - at most 0.3 us
     - 0
     - 0
     - 0
     - configured
     - met
   * - megmira
     - model_defaults
     - at most 0
     - 0
     - ..
     - ..
     - configured
     - met
   * - megmira
     - ref_ok_fault
     - at most 5 us
     - 0 to 0.3907
     - 0 to 0.5966
     - 0 to 0.1878
     - configured
     - met
   * - megmira
     - ref_ok_good
     - at least 1
     - 1
     - 1
     - 1
     - configured
     - met
   * - megmira
     - ref_ok_disabled
     - at most 0.01 uA
     - 0.0001178
     - 9.2e-5
     - 0.0005318
     - configured
     - met
   * - bias_core
     - gm
     - 0.95 to 1.05
     - 1.006
     - 1.01
     - 1.005
     - layout
     - met
   * - comparator_n
     - offset
     - -15 to 15 mV, 50 samples
     - -9.47 to 7.98
     - ..
     - ..
     - layout
     - met
   * - comparator_p
     - offset
     - -15 to 15 mV, 50 samples
     - -9.119 to 8.362
     - ..
     - ..
     - layout
     - met
   * - control_filter
     - resistance
     - 0.95 to 1.05
     - 1
     - 1
     - 1
     - layout
     - met
   * - decap_n
     - line_capacitance
     - 0.95 to 1.05
     - 1.012
     - 1.01 to 1.011
     - 1.013 to 1.014
     - layout
     - met
   * - decap_p
     - line_capacitance
     - 0.95 to 1.05
     - 1.012 to 1.013
     - 1.01 to 1.011
     - 1.013 to 1.014
     - layout
     - met
   * - mirror_n
     - error
     - at most 1 %
     - 0.00115
     - 0.0064
     - 0.00595
     - layout
     - met
   * - mirror_p
     - error
     - at most 1 %
     - 0.00545
     - 0.0123
     - 0.08799
     - layout
     - met
   * - ref_check
     - threshold_low
     - 5 to 17 uA
     - 8.825
     - 7.225
     - 13.03
     - layout
     - met
   * - ref_check
     - threshold_high
     - 30 to 150 uA
     - 50.23
     - 40.52
     - 73.38
     - layout
     - met
   * - ref_check
     - threshold_low_mismatch
     - 5 to 17 uA, 50 samples
     - 7.675 to 9.675
     - ..
     - 11.57 to 13.97
     - layout
     - met
   * - ref_check
     - threshold_high_mismatch
     - 30 to 150 uA, 50 samples
     - 43.62 to 56.73
     - ..
     - 65.78 to 80.83
     - layout
     - met
   * - ref_ok_open
     - ref_ok_open
     - at most 0.5
     - 1.85e-5
     - 8.612e-6
     - 1.746e-5
     - configured
     - met
   * - sense_res
     - resistance
     - 0.95 to 1.05
     - 1
     - 1
     - 1
     - layout
     - met
   * - test_mux
     - leakage
     - at most 100 nA
     - ..
     - ..
     - 7.865 to 51.08
     - layout
     - met
   * - test_mux
     - sink_node
     - at most 25 fF
     - 24.48
     - 24.13
     - 23.69
     - layout
     - met
   * - walk
     - glitch_walk
     - at most 2 %
     - 0.7053
     - 0.4194
     - 0.9173
     - configured
     - met

.. end of results
