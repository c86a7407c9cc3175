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
     - main bench prints each feed's VDS - VDSAT at every corner: 0.072 V (P feed) and
       0.086 V (N feed) at ss, 0 C, 1.62 V; sources at 18.5 uA there
   * - 2
     - Source mismatch budgeted with the NMOS Pelgrom coefficient: 48 um2 PMOS devices spread
       1.8 % each, so the 4 % row fails over 200 draws.
     - high
     - PMOS output bottom devices of at least 400 um2, NMOS of at least 100 um2. The larger
       gate capacitance is counted in C(PB) and in the PA decoupling.
     - mismatch row, 50 samples at tt: worst output 1.55 % from its group's mean
   * - 3
     - gm row fails on a square-law basis with M2's bulk at VSS (gm R_REF = 0.83), and the hot
       current approaches 30 uA in strong inversion.
     - high
     - M1 in moderate inversion (IC 1 to 3, L of at least 2 um), K chosen from a DC sweep at
       typical for gm R_REF = 1.00, R_REF chosen afterwards for 20 uA.
     - gm row: 1.001, 1.001 and 0.999 at tt, ss and ff; main row at ff: 23.9 uA
   * - 4
     - The pad capacitance shorts R_REF above about 20 MHz, where the core's positive-feedback
       loop gain rises toward sqrt(K) and passes 0.9.
     - high
     - A MIM of at least 3 pF from the core's PMOS gate line to VDD sets a dominant pole below
       the pad zero at every corner.
     - stability_core row with the ESD diodes and the pad capacitance: 0.614, 0.613 and
       0.623 at tt, ss and ff
   * - 5
     - Ripple terms add up to 1.85 to 1.94 % at ss, 0 C: the sink output node (40 fF) follows
       the lane's slew, and wrong-rail coupling on NB adds 0.7 to 0.8 %.
     - medium
     - Sink output node inside the macro at most 25 fF (lane gate at the pin, minimum pad and
       sense gates) and wrong-rail coupling at most 0.3 % of each line's decoupling, NB and
       PB shielded by their own rail.
     - ripple row, schematic until the mirrors are drawn: sinks 0.93 %, 0.74 % and 0.78 % at
       tt, ss and ff, with a 10 fF wire-load estimate on each output node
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
     - selftest rows at ss: 8 pass bits in 107 cycles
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
     - ripple row at every corner: sources 0.47 %, 0.72 % and 0.23 % at tt, ss and ff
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
     - startup_enable row at every corner and ramp: 0.91 to 1.45 us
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
the model.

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
     - tests/run, 14 measurement cases, and 24 cases of the model bench's parameter fits
       and model error (tests/cases/model)
   * - 17
     - A model bench that lists only the cells it fits cannot run the whole macro in the
       same command.
     - medium
     - The model bench lists all nine leaf cells and no parent, and includes the top
       level in its own whole-macro deck.
     - model row at tt and the stretch row model_corners: each output within 0.03 % at tt
       and ss and 0.19 % at ff (design notes)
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

Changes after the review
------------------------

The first circuit departs from the reviewed plan in the points below. They have not been
through a separate review by readers outside the design; each stands with the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason and coverage
   * - The output stacks' PMOS top devices have their n-well on VDD; only the master's two
       top devices keep wells tied to their sources.
     - Case 10. ripple at every corner, feed margins and source currents in main at ss.
   * - bias_core brings its PMOS gate line out as PG and PG1, mirror_n and mirror_p bring the
       gate of Q1 out as NB1 and PB1, and the top level joins each pair.
     - The stability bench opens each loop on the real cells instead of a copy.
   * - Each comparator has a gain stage that copies its load before the output inverter.
     - Case 11. selftest rows at every corner.
   * - The self-test takes 107 cycles, one more than planned, for a start cycle after reset
       release.
     - selftest_cycles at every corner, against 128.
   * - Q4 (MT1) of mirror_p has its n-well on VDD, as in the output tops. Only Q3 (MT2)
       keeps a well tied to its source.
     - The copy error of the sources, 1.10 % at ss and 1.15 % at ff with Q4 on its own
       well, against the 1 % of the mirror_p row. The mirror_p row at every corner, and the
       feed margins and source currents of the main bench.
   * - decap_p has a VSS port, for the bottom-plate estimate of its MIMs.
     - Case 14. stability at every corner.
