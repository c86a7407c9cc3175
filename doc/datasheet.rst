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
drives the gates in manual test mode and runs the self-test. Each gate is driven by two weak
inverters with a MOS capacitor on each of its gates, so it turns on and off over 0.1 to
0.5 us, and an output meets a new node slowly enough that the outputs of its polarity hold
their current.

A reference check (ref_check) copies the core current and compares it with a window set by
a reference of its own, a self-biased current on an on-chip poly resistor. REF_OK is high
while the core current lies inside the window, and falls when R_REF is open or shorted.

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
   ref_check (copy of the core current against its own window) ──▶ REF_OK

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
BIST_SO                                         output     pass/fail word, output 0 first, repeated until reset once BIST_DONE is high
REF_OK                                          output     high while R_REF holds the core current in its window; low with EN low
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
CLK                10 MHz
=================  =================================================================

The lane load sets each output's voltage. With the load above, the sinks sit 1.20 V above VSS
at tt, 0.90 V at ss and 1.55 V at ff, and the sources 1.26 V, 1.05 V and 1.48 V below VDD
(``signoff sim benches/datasheet.toml operating --corner C``, outside CI, extracted view).
Every row below holds at that operating point.

Electrical characteristics
--------------------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit c0af9bf with
an empty HOME, in which every configuration ended SIGNOFF PASS. In every whole-macro bench
every leaf of the macro is simulated as drawn and extracted (capacitance only), with the
routes between blocks as estimates in the top level. Corners: tt (1.8 V, 27 C), ss (1.62 V,
0 C, resistors and capacitors high) and ff (1.98 V, 100 C, low). Each bench prints every
output, and a range gives the least and the greatest.

===============================================  ===============  ==============  ==============  ==============  =========
Parameter                                        Limit            tt              ss              ff              View
===============================================  ===============  ==============  ==============  ==============  =========
Output current, typical (main_typical)           19 to 21 uA      19.99 to 20.03                                  extracted
Output current (main)                            15 to 30 uA      19.99 to 20.03  18.65 to 18.67  23.92 to 24.02  extracted
gm of the replica over 1/R_REF (gm)              0.85 to 1.15     1.007           1.010           1.008           extracted
Change from 1.62 V to 1.98 V (supply)            at most 1.5 %    0.26 to 0.30 %  0.30 to 0.36 %  0.19 to 0.25 %  extracted
Ripple, 2 ns after each edge (ripple)            at most 2 %      0.45 to 1.03 %  0.36 to 0.92 %  0.40 to 0.82 %  extracted
Output resistance, 100 C, 1.62 V (rout)          at least 5 MOhm                  67.6 to 79.4                    extracted
Mismatch against the group mean, 50 samples      at most 4 %      1.62 % worst                                    extracted
Start-up after the supply ramp (startup)         at most 5 us     0               0               0               extracted
Restart after EN (startup_enable)                at most 5 us     1.08 to 1.26    1.50 to 1.70    1.07 to 1.10    extracted
Quiescent power, delivered currents out (power)  at most 0.9 mW   0.279 mW                                        extracted
Self-test pass bits (selftest_pass)              at least 8       8               8               8               extracted
Self-test cycles to the word's last bit          at most 128      114             114             114             extracted
Unselected outputs, test path (glitch)           at most 2 %      0.92 %          0.93 %          1.05 %          extracted
Wilson phase margin, N and P (stability_wilson)  at least 60 deg  78.7, 81.3      79.5, 81.8      78.1, 82.2      extracted
Core loop gain (stability_core)                  at most 0.9      0.618           0.620           0.611           extracted
REF_OK low with R_REF open or shorted            at most 5 us     1.22            1.08            0.96            extracted
REF_OK high at 2.76 and 3.06 kOhm (ref_ok_good)  1                1               1               1               extracted
ref_check with EN low (ref_ok_disabled)          at most 0.01 uA  0.00006         0.00004         0.0034          extracted
Model against the transistors (model)            at most 2 %      0.024 to 0.028  0.013 to 0.016  0.022 to 0.083  model
Model core current (model_core_current)          19 to 21 uA      19.98                                           model
Model REF_OK against the transistors             0 R_REF values   0               0               0               model
Logic bench failures and checks                  0, at least 8    0, 18                                           model
Unknown outputs after reset (logic_reset)        0                0                                               RTL
Route violations (flow_routed)                   0                0                                               routed
Setup slack, slow and fast corner                at least 0 ns    77.85, 79.20                                    routed
Hold slack, slow and fast corner                 at least 0 ns    0.523, 0.108                                    routed
===============================================  ===============  ==============  ==============  ==============  =========

The start-up figure counts from the supply passing 1.62 V, for ramps of 10 us and 1 ms to
1.62 V and to 1.98 V. A figure of 0 means that every output was already within 1 % of its
final value when the ramp passed 1.62 V. The restart figure counts from EN rising after 5 us
low at a steady supply. The mismatch samples (fixed seeds 1 to 50) run at tt. The model row
is judged at tt alone, and its ss and ff figures are printed by a row that gates nothing. The
stretch rows of the specification are met: the supply change stays under 0.5 % and the output
resistance over 20 MOhm. The self-test cycles count to the last bit of the word read after
BIST_DONE, which rises after 107 cycles.

The drawn blocks meet their own rows in the same run. bias_core gives gm of the replica times
R_REF of 1.006, 1.010 and 1.005 at tt, ss and ff, with each feed into a load of kit devices
like the mirror input that it drives. Each line of decap_n and decap_p comes within 1.0 % to
1.4 % of the same line of its schematic at every corner (NA 5.52 pF, NB 1.84 pF, PA 9.21 pF,
PB 3.68 pF at tt). The mirrors alone copy their input within 0.0012 to 0.0064 % (mirror_n)
and 0.0054 to 0.088 % (mirror_p) with every output held 1.1 V from its rail. Each extracted
sense resistor equals its schematic at every corner (ratio 1.000). Over 50 fixed-seed samples
at tt the trip point of comparator_p lies within -9.1 to 8.4 mV of INM at 3 sigma about its
mean, and that of comparator_n within -9.5 to 8.0 mV (at most 15 mV). test_mux keeps each
sink node at 24.4 fF (tt), 24.0 fF (ss) and 23.6 fF (ff) inside the block (at most 25 fF), and
one output's pad and sense gates leak 51.1 nA (sink) and 7.9 nA (source) at ff and 100 C (at
most 100 nA). ref_check alone, its copy device fed from a swept current, trips at a core
current of 10.8, 8.8 and 16.2 uA (lower, 5 to 17 uA) and 49.8, 39.4 and 73.7 uA (upper, 30 to
150 uA) at tt, ss and ff.

Supply current and headroom
---------------------------

Outside CI, ``signoff sim benches/datasheet.toml operating --corner C`` (extracted view,
every leaf drawn, commit c5fba5c, whose circuits are those of this release) gives
the supply current with EN high and low and the quiescent power, and ``feed --corner C
--schematic`` the headroom of each feed of the core (VDS - VDSAT of its worst device), which
needs the schematic's device names and was run on commit b65e62a, whose core and mirrors are
those of this release.

===================================================  ===========  ===========  ===========
Figure                                               tt           ss           ff
===================================================  ===========  ===========  ===========
Supply current, EN high, outputs into their lanes    315 uA       293 uA       379 uA
Quiescent power, delivered currents taken out        0.279 mW     0.232 mW     0.371 mW
Supply current, EN low                               0.022 uA     0.019 uA     0.95 uA
P feed headroom                                      0.073 V      0.072 V      0.086 V
N feed headroom                                      0.126 V      0.084 V      0.150 V
===================================================  ===========  ===========  ===========

The quiescent power at tt equals the power row of CI. With EN low at ff and 100 C the supply
current is the leakage of the devices that EN turns off. ref_check adds 2.3 to 4.1 uA with EN
high.

Output compliance
-----------------

Each output keeps its current within 1 % while its voltage stays farther from its own rail
than the figure below. Outside CI, ``signoff sim benches/datasheet.toml compliance --corner C``
(extracted view) holds every output 1.1 V from its rail and then moves it towards the rail at
1 V in 60 us, and takes the voltage where its current has fallen by 1 %. It was run on commit
b65e62a, before the test path was drawn. The output stacks have not changed since, and the
lane operating points below agree with this release's operating deck to 0.01 V; the
compliance edges were not run again.

=====================================  ===========  ===========  ===========
Figure                                 tt           ss           ff
=====================================  ===========  ===========  ===========
Sinks, above VSS                       0.424 V      0.461 V      0.393 V
Sources, below VDD                     0.480 V      0.736 V      0.370 V
Lane operating point, sinks            1.20 V       0.90 V       1.55 V
Lane operating point, sources          1.26 V       1.05 V       1.48 V
=====================================  ===========  ===========  ===========

The smallest margin is that of the sources at ss, 0.31 V between the lane's operating point
and the compliance edge.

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

TEST_EN, TEST_SEL and TEST_ROUTE pass together through two-stage synchronisers, and a new
request is taken only when the synchronised value reads the same on two successive cycles, so
a select bit that arrives late across a clock edge never selects a third output. A lane gate
opens only after the pad or sense gate of the same output has been closed for four cycles,
and the pad or sense gate opens only four cycles after the lane gate has closed again, which
covers the slowest turn-on of a switch (0.27 us at ss). A shared node (the test pad, or one
polarity's sense node) takes a new output only after the previous one has left it, so an
output never floats and two outputs never share a node.

In sense mode (TEST_ROUTE low) the polarity's pad-to-sense gate closes first. The output's
sense gate follows three cycles later, once the pad's charge has left through the sense
resistor, and only if the sense node has been free of any output for three cycles. On
leaving, the sense gate opens first and the pad-to-sense gate three cycles later. The logic
bench of CI checks this order at every cycle.

In manual mode a new TEST_SEL reaches the pad gate of the new output on the 10th rising
clock edge after it is applied, and the output that leaves is back on its lane on the 5th
(logic bench of CI). In pad mode (TEST_ROUTE high) the tester forces TEST_PAD to the selected
output's lane voltage, so the output's current moves between its lane and the pad with
little change of its drain. The tester should be forcing before the pad gate closes and keep
forcing until the output is back on its lane (lower TEST_EN or change TEST_ROUTE first), and
should move its forced level slowly while no output is on the pad: a step of the pad couples
into every output through the off pad gates.

The sense voltage of a source is V(SENSE_SRC), that of a sink VDD - V(SENSE_SNK). Both are
near 0.5 V at 20 uA. The tester reads output 0 of each polarity at TEST_PAD in manual mode
and sets each window at 0.85 and 1.15 times that voltage: VTH_SRC_LO and VTH_SRC_HI at
0.85 Vs and 1.15 Vs, and VTH_SNK_LO and VTH_SNK_HI at VDD - 1.15 Vs and VDD - 0.85 Vs. An
output passes when its node is above the low threshold and below the high one.

Self-test timing
----------------

With BIST_EN high at reset release, the self-test runs once. It spends 12 cycles on each
output: the sense gate closes, the lane gate opens one cycle later, both comparators are
sampled in the eleventh cycle of the slot, and the lane gate closes again before the slot
ends. After output 7 the 8-bit word is shifted out on BIST_SO, output 0 first, and BIST_DONE
rises. From then on BIST_DONE stays high and BIST_SO repeats the word until reset, starting
again with output 0 on the cycle that BIST_DONE rises. A tester that waits for BIST_DONE
therefore takes output 0 at the next falling clock edge and outputs 1 to 7 at the seven after
it. BIST_SO is low from reset until the first shift. A running self-test overrides TEST_EN,
TEST_SEL and TEST_ROUTE until BIST_DONE.

======================================  ======
Phase                                   Cycles
======================================  ======
reset release to the first output       3
eight outputs, 12 cycles each           96
pass/fail word on BIST_SO               8
BIST_DONE, counted from reset release   107
word read after BIST_DONE, last bit     114
======================================  ======

The 107 cycles are checked exactly by the logic bench, the 114 cycles are counted by the
selftest bench on transistors, and the phases come from the sequencer's RTL.

The whole self-test takes 10.7 us at 10 MHz. The selftest bench runs it on transistors at
every corner with the sequencer cosimulated. It also runs the sink window above the sense
voltage with the source window below it, the reverse, and an output of each polarity with
15 uA diverted, which give the words 0, 0 and 221 (output 0 as the least significant bit),
exactly the expected failing bits, so each of the four comparators trips once. It reads each
word after BIST_DONE, as a tester would.

Test path and the other outputs
-------------------------------

The selftest bench of CI walks the manual modes with a tester on TEST_PAD through 50 Ohm and
2 pF (high impedance in sense mode, forcing the selected output's lane voltage in pad mode,
its level settling with a time constant of 0.2 us) and then runs the self-test four times.
Through every TEST_EN, TEST_SEL and TEST_ROUTE change and the first three self-tests (the
fourth diverts current from outputs 1 and 5 on purpose), no output that is
not selected leaves its quiet value by more than 0.92 % at tt, 0.93 % at ss and
1.05 % at ff (row glitch, at most 2 %, extracted view). An output counts as selected from
5 ns before its first switch moves until 1 us after its switches are back, which covers its
own lane's recovery. The selected output's own lane peaks at 25.3 uA at tt, 22.2 uA at ss
and 30.1 uA at ff when its lane switch closes again, against 219 uA with the fast switches
of the earlier release.

An asynchronous reset that strikes while an output sits on its sense node moves every
switch of that output at once. In a scratch run of the selftest deck at ff, with the test
path as its schematic, the other sources then moved by 2.04 % (1.68 % at tt, 1.02 % at
ss). A tester that restarts the self-test should lower TEST_EN first.

Reference check
---------------

REF_OK is high while the core current lies between two thresholds that ref_check sets from
its own reference, and low outside them and while EN is low. Its thresholds, found by the
REF_OK bench's sweep of R_REF in CI (extracted view), and its timing are:

=======================================================  ==========  ==========  ==========
Figure                                                   tt          ss          ff
=======================================================  ==========  ==========  ==========
R_REF above which REF_OK falls (open side)               5.28 kOhm   6.18 kOhm   4.13 kOhm
R_REF below which REF_OK falls (shorted side)            1.53 kOhm   1.73 kOhm   1.33 kOhm
Core current at the lower threshold                      9.80 uA     7.68 uA     15.49 uA
Core current at the upper threshold                      47.0 uA     36.6 uA     71.5 uA
REF_OK low after R_REF opens in operation                1.22 us     1.08 us     0.96 us
REF_OK high after EN rises, R_REF at 2.76 or 3.06 kOhm   1.72 us     1.69 us     2.23 us
Supply current of ref_check, EN high                     3.04 uA     2.41 uA     4.06 uA
Supply current of ref_check, EN low                      0.06 nA     0.04 nA     3.4 nA
=======================================================  ==========  ==========  ==========

After a short in operation REF_OK falls within 0.08 to 0.09 us, and the time after EN is the
later of the two good values of R_REF. With R_REF open or shorted from the start, REF_OK stays
low from EN rising on (rows
ref_ok_fault, at most 5 us, and ref_ok_good, at every corner in CI). With R_REF open the
core oscillates with a period of about 0.46 us around a few microamperes, and a MOS capacitor
on the detector's lower decision keeps the short peaks from raising REF_OK. The model switches
REF_OK at the same R_REF values, fitted at each corner by the model bench.

Layout
------

Every leaf of the analog macro is drawn in Magic by one script a block in layout/, with the
kit's device generators. The leaves are not yet placed in one outline, so the area below
counts the drawn blocks alone (93,600 um2), and the routes between them are estimates in the
top level.

=========  ===================  =========  ======================================================
Cell       Size                 Area       Contents
=========  ===================  =========  ======================================================
bias_core  171.5 um x 130.6 um  22398 um2  beta multiplier, cascode bias, start-up, feeds, 4.1 pF
mirror_n   139.2 um x 40.6 um   5656 um2   Wilson master and four sink stacks, nfet_01v8_lvt
mirror_p   233.4 um x 93.6 um   21837 um2  Wilson master and four source stacks, pfet_01v8_lvt
decap_n    69.9 um x 101.1 um   7071 um2   MIMs of NA (5.5 pF) and NB (1.8 pF) to VSS
decap_p    103.0 um x 101.1 um  10414 um2  MIMs of PA (9.1 pF) and PB (3.6 pF) to VDD
test_mux   245.3 um x 56.4 um   13837 um2  26 switches with their slow drivers, sinks above, sources below
sense_res  14.8 um x 57.9 um    855 um2    two 25 kOhm res_high_po bars, each between two dummies
comp_p     59.5 um x 25.2 um    1497 um2   comparator_p, pmos pair in its own n-well on TAIL
comp_n     54.0 um x 19.7 um    1062 um2   comparator_n
ref_check  120.6 um x 74.7 um   9012 um2   reference check, its 80 um poly resistor with dummies
=========  ===================  =========  ======================================================

In bias_core, M1 sits between the four units of M2 in one row with dummies at both ends, and
MP1, MP2 and the P feed, each in four units, share one row with MP3 in a common-centroid
order. The cascodes sit in rows beside their devices and the start-up and enable switches
outside the matched rows. In each mirror the bottom devices of the master (Q1, Q2) and of the
four output stacks form one common-centroid row of two-finger units, every unit in the same
orientation, so that the centroids of all six coincide. The top devices form a second row,
matched the same way, each unit on its own diffusion. Every row ends in dummies whose four
terminals sit on the off rail. mirror_n, decap_n and decap_p sit inside a p+ guard ring on
VSS. bias_core has a p+ ring on VSS around its NMOS rows, with a tap bar between them, and one
n-well over every PMOS. mirror_p has an n+ ring on VDD around its n-wells and a p+ ring on VSS
around that. Each output leaves the array
on its own metal 2 track. Every block passes Magic's full DRC rules and KLayout's deck with no
error and matches its schematic in LVS (CI). In test_mux each output's pad, lane and sense
switches sit side by side at its pin, which keeps each sink node at 23.6 to 24.4 fF inside the
block (row sink_node of test_mux, at most 25 fF). In each comparator the input pair and the
loads form common-centroid rows with dummies. Antenna and density rules are not run by CI;
Magic's antenna check, run once outside CI, found no violation in any drawn block.

=========  ===========================================================
Cell       Pins
=========  ===========================================================
bias_core  VDD, VSS, EN, RREF, PFEED, NFEED, ENB, PG, PG1
mirror_n   VDD, VSS, ENB, NA, NB, NB1, SNK0 to SNK3, TAIL0, TAIL1
mirror_p   VDD, VSS, EN, PA, PB, PB1, SRC0 to SRC3, TAIL0, TAIL1
decap_n    VSS, NA, NB
decap_p    VDD, VSS, PA, PB
test_mux   VDD, VSS, SNK0 to SNK3, SRC0 to SRC3, ISNK0 to ISNK3, ISRC0 to ISRC3, SENSE_SNK,
           SENSE_SRC, TEST_PAD, LANE0 to LANE7, PADG0 to PADG7, SENSEG0 to SENSEG7,
           SNSPAD_SNK, SNSPAD_SRC
sense_res  VDD, VSS, SENSE_SNK, SENSE_SRC
comp_p/n   VDD, VSS, INP, INM, TAIL, OUT
ref_check  VDD, VSS, EN, PG, REF_OK
=========  ===========================================================

NB1, PB1 and PG1 bring out a gate line on each side of a loop, so that the stability bench
can open it, and the top level joins each pair. TAIL0 and TAIL1 are the comparator tail
currents. megmira_seq goes through the stock OpenROAD flow on sky130hd as a separate block of
105.3 um by 105.3 um (405 cells, 4782 um2 of cells, flow bench of CI).

Behaviour to know
-----------------

Spread without trim
   Mismatch moves each group together as well as its outputs apart, because the core and the
   two Wilson masters carry their own mismatch. Over the 50 fixed-seed samples at tt the mean
   of the sinks lies between 18.74 uA and 20.95 uA (sigma 0.46 uA) and the mean of the sources
   between 18.67 uA and 21.51 uA (sigma 0.68 uA), from ``make plots``
   (``signoff sim benches/datasheet.toml mismatch_spread --corner tt --samples 50``, extracted
   view). An untrimmed part can therefore leave the 19 to 21 uA that the specification sets
   for the typical device, while each output stays within 1.47 % of its group's mean.

Temperature
   The current follows 1/(mobility) through the constant-gm loop and rises by about 27 %
   from 0 C to 100 C (51 to 53 nA/C) at every process corner, while the process corners move
   it by less than 0.3 uA at one temperature (``make plots``, extracted view). R_REF is taken
   with no temperature coefficient.

R_REF open or shorted
   REF_OK tells both cases (see Reference check). With RREF left open (1 GOhm on the board)
   the core has no settled state. The main deck at tt reads 6.66 to 6.69 uA at every output
   19 to 20 us after the supply ramp and the operating point is 3.8 uA, while at a time step
   of 2 ns or less the core oscillates with a period of about 0.46 us. With RREF shorted to
   ground (1 Ohm) every output runs at 270 to 272 uA, both feeds leave saturation, and the
   quiescent power rises to 8.6 mW (``signoff sim benches/datasheet.toml main --corner
   tt_rref_open``, ``main --corner tt_rref_short`` and ``power --corner tt_rref_short``,
   extracted view, on the circuits of commit b65e62a). The self-test sets its windows from the
   sense voltage that the tester reads, so it compares the outputs with output 0 of their
   polarity and not with an absolute value. It was not run with RREF open or shorted.

VDD edges
   2 ns after each edge of the 50 mV, 100 MHz wave the sinks move with VDD and the sources
   against it: at tt the sinks sit 0.82 % to 0.90 % high after a rising edge and 0.89 % to
   0.98 % low after a falling edge, the sources 0.53 % to 0.64 % low and 0.45 % to 0.62 %
   high. Within the first nanosecond of each edge the current in a source lane's 1 kOhm
   resistor spikes to about 50 uA or to about -10 uA while the lane's 2 pF takes up the step
   (``make plots``, ripple_wave at tt, ss and ff, extracted view).

Start-up and EN restart
   After a supply ramp of 10 us or 1 ms every output is already settled when VDD passes
   1.62 V. After EN rises at a steady supply the outputs settle within 1.08 to 1.26 us at
   tt, 1.48 to 1.70 us at ss and 1.07 to 1.10 us at ff (CI). In that restart the sinks
   overshoot to about 34 uA at tt and 69 uA at ff for 0.1 to 0.2 us, and at ff the supply
   ramp takes the outputs to about 30 uA for a similar time (read off the start-up plot,
   extracted view). No row of the specification bounds these peaks, and a lane that cannot
   take them must be held off until the restart time has passed. EN low pulls every gate line
   to its off rail, so every output stops.

Model
-----

model/megmira_model.sv is a real-number SystemVerilog model for a system testbench (Icarus
13 accepts its real ports). It gives each output current as

.. math::

   I_k = G_k \, I_{core} \left(1 + s\,\Delta V + a\,\Delta T + b\,\Delta T^2 + c\,\Delta V \Delta T\right)
         \, L_p(V_{DD}) \, F_p(R_{REF})

with :math:`\Delta V = \max(V_{DD}, 1.62) - 1.8` V and :math:`\Delta T = T - 27` C, held at
zero until the start-up delays after VDD reaches VDD_DROP and after EN rises. Below 1.62 V
each polarity loses current along an exponential,
:math:`L_p = 1 - k_p \left(e^{(1.62 - V_{DD})/v_p} - 1\right)`, down to the dropout supply
VDD_DROP, where the first output has left 1 % of its 1.62 V value: 1.389 V at tt, 1.475 V at
ss and 1.348 V at ff. Below it the outputs are zero. Over the specified R_REF range the
current follows :math:`F_p = (2.91\,\mathrm{k\Omega} / R_{REF})^{e}` with e from 1.23 to
1.27, bounded by what the macro gives at its operating point with R_REF open (3.8 uA at tt)
and shorted (276 uA for the sinks and 273 uA for the sources at tt). It routes each output to
its lane, TEST_PAD or its sense resistor as the gate controls of megmira_seq say, and gives
the two sense voltages and the four comparator decisions. REF_OK is high while the core
current :math:`I_{core}(\ldots) F_{sink}(R_{REF})` lies between I_REF_LOW and I_REF_HIGH,
which the model bench takes at the R_REF where the transistors' REF_OK falls, so the model
switches where the macro does at that corner (row model_ref_ok, every R_REF of the sweep). It
switches at once, where the transistors take up to about 1.2 us. Its defaults are the tt fit. The
model bench fits every parameter from block simulations at the corner that it runs in and
compares the model with the whole macro on transistors there, at 1.60 V, at VDD_DROP and with
R_REF open and shorted as well.

An unknown EN or gate control, or a supply, temperature or R_REF that is not a number, stops
the simulation with an error. A supply outside 1.62 to 1.98 V (0 V counts as off) or a
temperature outside 0 to 100 C gives one warning each time it leaves the range.

=====================  ==============  ====================================================
Parameter              Default         Meaning
=====================  ==============  ====================================================
I_CORE                 20 uA           core current at 1.8 V, 27 C and 2.91 kOhm
GAIN0 to GAIN7         1               each output over the core current (0 to 3 sinks)
SUPPLY_COEF            3.9e-3 /V       s, relative change with VDD
TEMP_COEF              2.48e-3 /C      a, relative change with temperature
TEMP_COEF2             1.4e-6 /C2      b
SUPPLY_TEMP_COEF       -2.9e-5 /(V C)  c
VDD_DROP               1.389 V         dropout supply
SNK_DROP_COEF, _SLOPE  2.66e-4, 64 mV  k and v of the sinks below 1.62 V
SRC_DROP_COEF, _SLOPE  9.3e-3, 1.09 V  k and v of the sources below 1.62 V
RREF_EXP               1.244           e
RREF_OPEN_SNK, _SRC    0.192           each polarity with R_REF open, over its nominal current
RREF_SHORT_SNK, _SRC   13.8, 13.65     each polarity with R_REF shorted, likewise
T_START_SUPPLY         0               delay after VDD reaches VDD_DROP
T_START_EN             1.1 us          delay after EN rises
R_SENSE_SRC, _SNK      25 kOhm         sense resistors at 27 C, with their own coefficients
I_REF_LOW, I_REF_HIGH  10 uA, 40 uA    core currents at which REF_OK falls
=====================  ==============  ====================================================

The model leaves out the leakage of test_mux's off gates, which takes 51 nA (0.21 %) from a sink
at ff and 100 C, the overshoot after EN, the slow turn of the test switches, and the
oscillation of the outputs with R_REF open. Its
low-supply and R_REF fits are taken at the corner's own temperature only.

Plots
-----

The plots are drawn by doc/plots/plots.py from its own runs through ``signoff sim``
(``make plots``, outside CI, which needs matplotlib), and each names its runs and view. The
curves come from the circuits and layouts of commit 57e7af5, with the test path as its
schematic and without ref_check; they were not simulated again for this release. The layout
plots of test_mux, sense_res, the comparators and ref_check were drawn from this release's
GDS (``python3 doc/plots/plots.py draw NAME``).

.. image:: plots/supply.png
.. image:: plots/temperature.png
.. image:: plots/startup.png
.. image:: plots/ripple.png
.. image:: plots/mismatch.png
.. image:: plots/bias_core.png
.. image:: plots/mirror_n.png
.. image:: plots/mirror_p.png
.. image:: plots/decap_n.png
.. image:: plots/decap_p.png
.. image:: plots/test_mux.png
.. image:: plots/sense_res.png
.. image:: plots/comparator_p.png
.. image:: plots/comparator_n.png
.. image:: plots/ref_check.png
