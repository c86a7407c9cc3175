Megmira datasheet
=================

Megmira is a bias-distribution hard macro on SKY130 (sky130A, 1.8 V devices) for the SerDes
lanes of an optical-link chip. It delivers four 20 uA sinks and four 20 uA sources from one
precision resistor off chip. The outputs hold within 2 % while lane logic shakes VDD by
50 mV at 100 MHz, and a production tester reaches every output through a test mode. No trim
is used, so every figure below is untrimmed.

Function
--------

A constant-gm beta multiplier (bias_core) sets one current, I_CORE, on the off-chip
resistor R_REF at the RREF pad, so that gm of its NMOS equals 1/R_REF. Its NMOS sits in
moderate inversion with low-voltage cascodes on both sides, and a start-up branch starts it
after every supply ramp and every rising edge of EN. The core feeds each Wilson master
directly through a cascoded 20 uA feed.

Two modified Wilson mirrors copy I_CORE. mirror_n drives the gate lines NA (top devices)
and NB (bottom devices) of four sink stacks, and mirror_p drives PA and PB of four source
stacks. The diode-connected device in each master's input branch puts the master's bottom
device at VDS = VGS, the same as the diode, and every output stack copies the master's
output branch, so no output carries a systematic VDS error. MIM capacitors decouple NA and
NB to VSS and PA and PB to VDD.

The test path contains three transmission gates for each output (lane, test pad and sense),
two 25 kOhm res_high_po sense resistors (SENSE_SRC to VSS for the sources, SENSE_SNK to VDD
for the sinks) and two window comparators. Each window is a pair of five-transistor
comparators, PMOS-input on SENSE_SRC and NMOS-input on SENSE_SNK. The sequencer megmira_seq
drives the gates in manual test mode and runs the self-test.

::

   RREF pad ── R_REF (off chip) ── board ground
     │
   bias_core ──P feed 20 uA──▶ mirror_n (Wilson master) ══ NA, NB ══▶ 4 sink stacks ───┐
     │   EN   ──N feed 20 uA──▶ mirror_p (Wilson master) ══ PA, PB ══▶ 4 source stacks ─┤
     │                         decap_n (MIM to VSS)      decap_p (MIM to VDD)            │
     │                                                                    test_mux ──▶ ISNK[3:0], ISRC[3:0]
     │                                                                      │    └──▶ TEST_PAD
     │                           sense_res: 25 kOhm to VSS (sources), to VDD (sinks) ◀┘
     │    VTH_SRC_LO/HI ─▶ comparator_p x2 on SENSE_SRC   VTH_SNK_LO/HI ─▶ comparator_n x2 on SENSE_SNK
     │                                 └──────────▶ megmira_seq ◀── CLK, RST_N, BIST_EN, TEST_EN, TEST_SEL, TEST_ROUTE
     │                                                   └──▶ gate controls, BIST_DONE, BIST_SO

Ports
-----

==============================================  =========  ======================================================================
Port                                            Direction  Description
==============================================  =========  ======================================================================
VDD, VSS                                        supply     1.62 V to 1.98 V
RREF                                            analog     pad to the off-chip reference resistor
ISNK[3:0]                                       analog     20 uA sinks
ISRC[3:0]                                       analog     20 uA sources
TEST_PAD                                        analog     one output current or one sense node, for the tester
VTH_SRC_LO, VTH_SRC_HI, VTH_SNK_LO, VTH_SNK_HI  analog     window thresholds from the tester
EN                                              input      enable, active high; low pulls every gate line to its off rail
CLK                                             input      10 MHz sequencer clock
RST_N                                           input      reset, asynchronous assert, synchronous release
BIST_EN                                         input      runs the self-test once after reset release
TEST_EN, TEST_SEL[2:0], TEST_ROUTE              input      manual test mode; TEST_SEL 0 to 3 select the sinks, 4 to 7 the sources
BIST_DONE                                       output     self-test finished
BIST_SO                                         output     pass/fail word, output 0 first
==============================================  =========  ======================================================================

Operating conditions
--------------------

=================  =================================================================
Parameter          Value
=================  =================================================================
Supply VDD         1.62 V to 1.98 V
Temperature        0 C to 100 C
R_REF              2.91 kOhm, 0.1 %, from RREF to board ground
RREF pad           2 pF with the kit's pad ESD diodes
Lane load, sink    1 kOhm to a diode-connected pfet_01v8_lvt (W 40 um, L 1 um), 2 pF
Lane load, source  1 kOhm to a diode-connected replica of the core's NMOS, 2 pF
Output voltage     at least 1.1 V from the output's own rail for the rows below
CLK                10 MHz
=================  =================================================================

Electrical characteristics
--------------------------

The figures below come from three kinds of run. The circuit rows come from one run of
``.ci/run`` on a clean clone of commit ebb347c, whose circuits, layouts and benches are those
of this release. In every whole-macro bench mirror_n and mirror_p are simulated as drawn and
extracted (capacitance only) and every other block as its schematic, which the View column
calls extracted. The model rows come from ``signoff sim signoff/megmira.toml model --corner C``
on commit 48c05e4, the logic rows from ``signoff sim signoff/megmira.toml logic`` on commit
0a44c6c, and the flow rows from ``signoff sim signoff/megmira.toml flow`` on the flow files of
commit b7ea961. Corners: tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high)
and ff (1.98 V, 100 C, low). Each bench prints every output, and a range gives the least and
the greatest.

===============================================  ===============  ==============  ==============  ==============  =========
Parameter                                        Limit            tt              ss              ff              View
===============================================  ===============  ==============  ==============  ==============  =========
Output current, typical (main_typical)           19 to 21 uA      20.00 to 20.04                                  extracted
Output current (main)                            15 to 30 uA      20.00 to 20.04  18.66 to 18.68  23.91 to 24.03  extracted
gm of the replica over 1/R_REF (gm)              0.85 to 1.15     1.008           1.010           1.008           extracted
Change from 1.62 V to 1.98 V (supply)            at most 1.5 %    0.26 to 0.30 %  0.30 to 0.36 %  0.19 to 0.24 %  extracted
Ripple, 2 ns after each edge (ripple)            at most 2 %      0.54 to 0.99 %  0.42 to 0.79 %  0.54 to 0.88 %  extracted
Output resistance, 100 C, 1.62 V (rout)          at least 5 MOhm                  67.6 to 74.6                    extracted
Mismatch against the group mean, 50 samples      at most 4 %      1.71 % worst                                    extracted
Start-up after the supply ramp (startup)         at most 5 us     0               0               0               extracted
Restart after EN (startup_enable)                at most 5 us     1.05 to 1.20    1.45 to 1.63    1.00 to 1.04    extracted
Quiescent power, delivered currents out (power)  at most 0.9 mW   0.274 mW                                        extracted
Self-test pass bits (selftest_pass)              at least 8       8               8               8               extracted
Self-test cycles (selftest_cycles)               at most 128      107             107             107             extracted
Wilson phase margin, N and P (stability_wilson)  at least 60 deg  78.6, 81.3      79.3, 81.7      77.9, 82.1      extracted
Core loop gain (stability_core)                  at most 0.9      0.618           0.621           0.623           extracted
Model against the transistors (model)            at most 2 %      0.023 to 0.028  0.012 to 0.016  0.022 to 0.182  model
Model core current (model_core_current)          19 to 21 uA      19.99                                           model
Logic bench failures and checks                  0, at least 8    0, 13                                           model
Unknown outputs after reset (logic_reset)        0                0                                               RTL
Route violations (flow_routed)                   0                0                                               routed
Setup slack, slow and fast corner                at least 0 ns    77.97, 79.28                                    routed
Hold slack, slow and fast corner                 at least 0 ns    0.480, 0.097                                    routed
===============================================  ===============  ==============  ==============  ==============  =========

The start-up figure counts from the supply passing 1.62 V, for ramps of 10 us and 1 ms to
1.62 V and to 1.98 V. A figure of 0 means that every output was already within 1 % of its
final value when the ramp passed 1.62 V. The restart figure counts from EN rising after 5 us
low at a steady supply. The output resistance and the ripple are judged on the extracted
mirrors, and the mismatch samples (fixed seeds 1 to 50) run at tt. The model row is judged at
tt alone, and its ss and ff figures are printed by a row that gates nothing. The stretch
rows of the specification are met: the supply change stays under 0.5 % and the output
resistance over 20 MOhm.

Each feed of the core keeps VDS - VDSAT of its worst device at 0.073 V (P feed) and 0.126 V
(N feed) at tt, 0.072 V and 0.084 V at ss and 0.086 V and 0.150 V at ff (main bench, same
run). The drawn mirrors alone copy their input within 0.0012 to 0.0064 % (mirror_n) and
0.0055 to 0.088 % (mirror_p) with every output held 1.1 V from its rail (their own
configurations, same run).

Test modes
----------

====================================  =====================  =============  ====================================
Mode                                  Selected output        Other outputs  TEST_PAD
====================================  =====================  =============  ====================================
Normal (TEST_EN low, self-test idle)  none                   lane           open
Manual, TEST_ROUTE high               to TEST_PAD            lane           output current, forced by the tester
Manual, TEST_ROUTE low                to its sense resistor  lane           that polarity's sense node
Self-test                             to its sense resistor  lane           open
====================================  =====================  =============  ====================================

TEST_EN, TEST_SEL and TEST_ROUTE pass through two-stage synchronisers. A lane gate opens
only after the pad or sense gate of the same output has closed, and a shared node (the test
pad, or one polarity's sense node) takes a new output only after the previous one has left
it, so an output never floats and two outputs never share a node.

The sense voltage of a source is V(SENSE_SRC), that of a sink VDD - V(SENSE_SNK). Both are
near 0.5 V at 20 uA. The tester reads output 0 of each polarity at TEST_PAD in manual mode
and sets each window at 0.85 and 1.15 times that voltage: VTH_SRC_LO and VTH_SRC_HI at
0.85 Vs and 1.15 Vs, and VTH_SNK_LO and VTH_SNK_HI at VDD - 1.15 Vs and VDD - 0.85 Vs. An
output passes when its node is above the low threshold and below the high one.

Self-test timing
----------------

With BIST_EN high at reset release, the self-test runs once. It spends 12 cycles on each
output: the sense gate closes, the lane gate opens one cycle later, both comparators are
sampled in the eleventh cycle of the slot, and the lane gate closes again before the slot ends. After
output 7 the 8-bit word is shifted out on BIST_SO, output 0 first, and BIST_DONE rises. A
running self-test overrides TEST_EN, TEST_SEL and TEST_ROUTE until BIST_DONE.

=====================================  ======
Phase                                  Cycles
=====================================  ======
reset release to the first output      3
eight outputs, 12 cycles each          96
pass/fail word on BIST_SO              8
BIST_DONE, counted from reset release  107
=====================================  ======

The total of 107 cycles is measured by the selftest bench and the logic bench, and the
phases come from the sequencer's RTL.

The whole self-test takes 10.7 us at 10 MHz. The selftest bench runs it on transistors at
every corner with the sequencer cosimulated, and it also runs windows set above and below
the sense voltage and an output with 15 uA diverted, which give the words 240, 15 and 221
(output 0 as the least significant bit), exactly the expected failing bits.

Layout
------

mirror_n and mirror_p, the steering tree, are drawn in Magic by layout/mirror_n.tcl and
layout/mirror_p.tcl with the kit's device generators. The other blocks are not drawn yet, so
the macro has no outline of its own, and its area below counts the drawn tree alone.

========  ==================  =========  ===================================================
Cell      Size                Area       Contents
========  ==================  =========  ===================================================
mirror_n  139.2 um x 40.6 um  5656 um2   Wilson master and four sink stacks, nfet_01v8_lvt
mirror_p  233.4 um x 90.5 um  21123 um2  Wilson master and four source stacks, pfet_01v8_lvt
========  ==================  =========  ===================================================

In each cell the bottom devices of the master (Q1, Q2) and of the four output stacks form
one common-centroid row of two-finger units, every unit in the same orientation, so that the
centroids of all six coincide. The top devices form a second row, matched the same way,
each unit on its own diffusion. Every row ends in dummies whose four terminals sit on the
off rail. A p+ guard ring on VSS surrounds mirror_n and an n+ ring on VDD surrounds
mirror_p, and the comparator tails and enable switches sit outside the matched rows. Each
output leaves the array on its own metal 2 track. Both cells pass Magic's full DRC rules
and KLayout's deck with no error (antenna and density rules not run) and match their
schematics in LVS.

========  ======================================================
Cell      Pins
========  ======================================================
mirror_n  VDD, VSS, ENB, NA, NB, NB1, SNK0 to SNK3, TAIL0, TAIL1
mirror_p  VDD, VSS, EN, PA, PB, PB1, SRC0 to SRC3, TAIL0, TAIL1
========  ======================================================

NB1 and PB1 bring out the gate of each master's Q1, so that the stability bench can open the
Wilson loop. TAIL0 and TAIL1 are the comparator tail currents. megmira_seq goes through the
stock OpenROAD flow on sky130hd as a separate block of 99.7 um by 99.7 um (388 cells,
4318 um2 of cells).

Behaviour to know
-----------------

Spread without trim
   Mismatch moves each group together as well as its outputs apart, because the core and the
   two Wilson masters carry their own mismatch. Over the 50 fixed-seed samples at tt the mean
   of the sinks lies between 19.32 uA and 21.33 uA (sigma 0.46 uA) and the mean of the sources
   between 18.71 uA and 21.54 uA (sigma 0.69 uA), from ``make plots``
   (``signoff sim benches/datasheet.toml mismatch_spread --corner tt --samples 50``, extracted
   view). An untrimmed part can therefore leave the 19 to 21 uA that the specification sets
   for the typical device, while each output stays within 1.71 % of its group's mean.

Temperature
   The current follows 1/(mobility) through the constant-gm loop and rises by about 27 %
   from 0 C to 100 C (51 to 53 nA/C) at every process corner, while the process corners move
   it by less than 0.3 uA at one temperature (``make plots``, extracted view). R_REF is taken
   with no temperature coefficient.

R_REF open or shorted
   With RREF left open (1 GOhm on the board) every output falls to 7.40 to 7.42 uA at tt.
   With RREF shorted to ground (1 Ohm) every output runs at 270 uA, both feeds leave
   saturation, and the quiescent power rises to 8.5 mW (``signoff sim benches/datasheet.toml
   main --corner tt_rref_open``, ``main --corner tt_rref_short`` and ``power --corner
   tt_rref_short``, extracted view). The self-test sets its windows from the sense voltage
   that the tester reads, so it compares the outputs with output 0 of their polarity and not
   with an absolute value. It was not run with RREF open or shorted. The tester should check
   the sense voltage that it reads at TEST_PAD, near 0.5 V at 20 uA, which 7.4 uA through
   the 25 kOhm sense resistor would put near 0.19 V.

VDD edges
   2 ns after each edge of the 50 mV, 100 MHz wave the sinks move with VDD and the sources
   against it: at tt the sinks sit 0.85 % to 0.91 % high after a rising edge and 0.89 % to
   0.99 % low after a falling edge, the sources 0.53 % to 0.65 % low and 0.45 % to 0.63 %
   high. Within the first nanosecond of each edge the current in a source lane's 1 kOhm
   resistor spikes to about 50 uA or to about -10 uA while the lane's 2 pF takes up the step
   (``make plots``, ripple_wave at tt, ss and ff, extracted view).

Start-up and EN restart
   After a supply ramp of 10 us or 1 ms every output is already settled when VDD passes
   1.62 V. After EN rises at a steady supply the outputs settle within 1.05 to 1.20 us at
   tt, 1.45 to 1.63 us at ss and 1.00 to 1.04 us at ff. In that restart the sinks overshoot
   to about 32 uA at tt and 68 uA at ff for 0.1 to 0.2 us, and at ff the supply ramp takes
   the outputs to about 30 uA for a similar time (read off the start-up plot, extracted
   view). No row of the specification bounds these peaks, and a lane that cannot take them
   must be held off until the restart time has passed. EN low pulls every gate line to its
   off rail, so every output stops.

Model
-----

model/megmira_model.sv is a real-number SystemVerilog model for a system testbench (Icarus
13 accepts its real ports). It gives each output current as

.. math::

   I_k = G_k \, I_{core} \left(1 + s\,\Delta V + a\,\Delta T + b\,\Delta T^2 + c\,\Delta V \Delta T\right)

with :math:`\Delta V = V_{DD} - 1.8` V and :math:`\Delta T = T - 27` C, held at zero until
the start-up delays after VDD reaches 1.62 V and after EN rises. It routes each output to
its lane, TEST_PAD or its sense resistor as the gate controls of megmira_seq say, and gives
the two sense voltages and the four comparator decisions. Its defaults are the tt fit. The
model bench fits every parameter from block simulations at the corner that it runs in and
compares the model with the whole macro on transistors there.

=================  ==============  ====================================================
Parameter          Default         Meaning
=================  ==============  ====================================================
I_CORE             20 uA           core current at 1.8 V and 27 C
GAIN0 to GAIN7     1               each output over the core current (0 to 3 sinks)
SUPPLY_COEF        3.9e-3 /V       s, relative change with VDD
TEMP_COEF          2.48e-3 /C      a, relative change with temperature
TEMP_COEF2         1.4e-6 /C2      b
SUPPLY_TEMP_COEF   -2.9e-5 /(V C)  c
T_START_SUPPLY     0               delay after VDD reaches 1.62 V
T_START_EN         1.1 us          delay after EN rises
R_SENSE_SRC, _SNK  25 kOhm         sense resistors at 27 C, with their own coefficients
=================  ==============  ====================================================

The model leaves out the leakage of test_mux's off gates, which takes 0.18 % from the sinks
at ff and 100 C, and the overshoot after EN.

Plots
-----

The plots are drawn by doc/plots/plots.py from its own runs through ``signoff sim``
(``make plots``, outside CI, which needs matplotlib), and each names its runs and view.

.. image:: plots/supply.png
.. image:: plots/temperature.png
.. image:: plots/startup.png
.. image:: plots/ripple.png
.. image:: plots/mismatch.png
.. image:: plots/mirror_n.png
.. image:: plots/mirror_p.png
