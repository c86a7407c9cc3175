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
     │                                                   └──▶ gate controls through control_filter, BIST_DONE, BIST_SO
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

Pins
----

Every digital input swings between VSS and VDD (1.62 V to 1.98 V) and has no pull-up or
pull-down, so none may be left open. EN goes into the analog leaves (bias_core, mirror_p and
ref_check), and the other inputs into the standard cells of megmira_seq. The kit's
sky130_fd_sc_hd Liberty gives no DC input levels and times every cell at 50 % of VDD, so the
levels below follow the usual practice for 1.8 V CMOS inputs (JEDEC JESD8-7A, at most
0.35 VDD low and at least 0.65 VDD high). They were not simulated.

==========================  ======  ===============================  ================================
Pin                         Dir.    Connects to                      Capacitance
==========================  ======  ===============================  ================================
EN                          in      bias_core, mirror_p, ref_check   73 fF with EN low, 65 fF high
CLK                         in      clkbuf_16 (clock tree root)      24 fF
RST_N                       in      dlygate4sd3_1                    2.4 fF
BIST_EN                     in      dlygate4sd3_1                    2.3 fF
TEST_EN                     in      dlygate4sd3_1                    4.0 fF
TEST_SEL[0], [1], [2]       in      dlygate4sd3_1                    4.2, 3.6, 4.2 fF
TEST_ROUTE                  in      dlygate4sd3_1                    2.7 fF
REF_OK                      out     ref_check output inverter        see below
BIST_DONE, BIST_SO          out     megmira_seq output cells         see below
==========================  ======  ===============================  ================================

The EN figure is the current into EN at 1 MHz over its voltage, with every leaf extracted,
and is the same at tt, ss and ff within 0.3 fF (``enable`` at tt, ss and ff). 55 fF of it is
wiring inside the three leaves (21.4 fF in bias_core, 9.1 fF in mirror_p, 24.7 fF in
ref_check, from ``signoff extract signoff/megmira.toml bias_core mirror_p ref_check``). The
routes between the blocks are not drawn yet and are not included. The other inputs give the
pin capacitance of the cell that the routed netlist of megmira_seq connects them to (tt_025C_1v80:
7.40 fF for clkbuf_16, 1.64 fF for dlygate4sd3_1, within 0.1 fF at ss_100C_1v60 and
ff_n40C_1v95) plus the routed wire of the port net from the flow's SPEF (17.0 fF for CLK,
0.7 to 2.6 fF for the others). The sequencer is not yet placed in the macro, so the route
from the macro's edge to the sequencer is not included either.

Outputs, straight into a pad and tester pin with no pad driver (2 pF, then 50 Ohm to 5 pF), with
each current taken with the pin forced 0.2 V from its rail:

=================================================  ==========  ==========  ==========
Figure                                             tt          ss          ff
=================================================  ==========  ==========  ==========
REF_OK, current out of the pin at VDD - 0.2 V      18.3 uA     13.3 uA     21.8 uA
REF_OK, current into the pin at 0.2 V              38.6 uA     32.4 uA     37.6 uA
REF_OK, rise time, 10 % to 90 %                    264 ns      401 ns      201 ns
REF_OK, fall time, 90 % to 10 %                    120 ns      148 ns      116 ns
BIST_DONE, BIST_SO, current out at VDD - 0.2 V     85 uA       59 uA       105 uA
BIST_DONE, BIST_SO, current in at 0.2 V            245 uA      195 uA      261 uA
BIST_DONE, BIST_SO, rise time, 10 % to 90 %        53.8 ns     83.5 ns     45.5 ns
BIST_DONE, BIST_SO, fall time, 90 % to 10 %        21.4 ns     27.4 ns     18.9 ns
BIST_DONE, BIST_SO, delay to 50 %, rising          25.6 ns     42.4 ns     22.3 ns
BIST_DONE, BIST_SO, delay to 50 %, falling         11.3 ns     14.8 ns     9.5 ns
=================================================  ==========  ==========  ==========

REF_OK is driven by ref_check's own output inverter (pfet_01v8 W 1 um L 0.5 um, nfet_01v8
W 0.5 um L 0.5 um), sized for a static flag, and the REF_OK figures come from ref_check and
bias_core as drawn and extracted (``ref_ok_drive``). Its rising edge is the one that follows
EN by 1.56 us (tt), 1.56 us (ss) and 1.91 us (ff), and its falling edge the one that follows
EN falling by 19, 29 and 14 ns (to 90 %). BIST_DONE and BIST_SO each leave the macro through
a kit sky130_fd_sc_hd__buf_2, simulated from the kit's layout (``digital_out``, delays from
the buffer's input). The Liberty characterises that buffer up to 0.199 pF (ss_100C_1v60),
0.316 pF (tt_025C_1v80) and 0.417 pF (ff_n40C_1v95), far below a pad, so the figures above
come from the simulation and not from the Liberty. A load inside the Liberty range, such as
another block on the same die, gives edges under 2 ns (1.5 ns from 20 % to 80 % at
0.2 pF in ss_100C_1v60).

BIST_DONE and BIST_SO leave megmira_seq through the output cells that the flow places
(sky130_fd_sc_hd__clkdlybuf4s15_1 in the routed netlist of this release), whose Liberty
allows about 0.1 pF, and REF_OK leaves ref_check through its own small inverter. Each is
meant for a load on the same die, such as a pad driver of the chip that draws the pad's
charge from its own supply. The whole-macro benches load each of the three with such a
driver (a kit buf_2 on a supply of its own) ahead of a pad and tester pin, and the
cosimulation drives BIST_DONE and BIST_SO through a buf_2. The table above gives what each
output does straight into a pad and tester pin, with no driver (datasheet decks on commit
f0325f3, whose output inverter of ref_check is that of this release).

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
RREF capacitance   at most 11 pF to ground, pad included, besides the kit's ESD diodes
=================  =================================================================

The lane load sets each output's voltage. With the load above, the sinks sit 1.20 V above VSS
at tt, 0.90 V at ss and 1.55 V at ff, and the sources 1.26 V, 1.05 V and 1.48 V below VDD
(``signoff sim benches/datasheet.toml operating --corner C``, outside CI, extracted view).
Every row below holds at that operating point.

Capacitance on RREF shunts R_REF at high frequency, where the core's positive loop then
gains more than 1. The core loop gain (row stability_core, at most 0.9) rises with the
capacitance from RREF to ground as below (``signoff sim benches/datasheet.toml stability
--corner C --at c_pad=...``, outside CI, extracted view). ff sets the limit: 0.883 at
11 pF and 0.911 at 12 pF. With the 2 pF pad of the board above, the board and package can
add at most 9 pF. Above about 20 pF the loop gain exceeds 1 at every corner and settles near
1.3 for any larger capacitance, so R_REF must not be decoupled at the pad.

=========  ======  ======  ======
c_pad      tt      ss      ff
=========  ======  ======  ======
0          0.618   0.620   0.601
2 pF       0.618   0.620   0.617
5 pF       0.667   0.620   0.687
8 pF       0.772   0.694   0.789
10 pF      0.836   0.750   0.854
11 pF      0.865   0.777   0.883
12 pF      0.891   0.801   0.911
13 pF      0.916   0.824   0.936
16 pF      0.979   0.885   1.003
17 pF      0.997   0.902   1.022
20 pF      1.043   0.948   1.071
100 pF     1.291   1.230   1.344
1 nF       1.320   1.290   1.380
1 uF       1.330   1.313   1.379
=========  ======  ======  ======

The largest capacitance at which the loop gain stays at or under 0.9 is 12 pF at tt, 16 pF
at ss and 11 pF at ff (steps of 1 pF). The Wilson loops do not see RREF: their phase margins
stay at 78.1 to 82.2 degrees over the whole sweep.

Electrical characteristics
--------------------------

The table below is written by doc/tables.py from the values of the release run that the
README names, and ``make test`` fails where it differs from the run that it has just made.
Each row is signoff's own, at the corners that its configuration runs: tt (1.8 V, 27 C), ss
(1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 100 C, low). signoff/megmira.toml
holds the rows of the specification and the project's own rows on the whole macro, the
configurations walk and ref_ok_open hold the manual walk of the test path and the open
reference, and each drawn leaf has a configuration of its own. Each bench prints every
output, and a range gives the least and the greatest. The View column gives the label that
signoff gives each value: "configured" where every block of the whole macro and every kit
cell of the fixture is simulated from its drawn layout, extracted with capacitance only, and
"layout" for a drawn leaf alone.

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

The start-up figure counts from the supply passing 1.62 V, for ramps of 10 us and 1 ms to
1.62 V and to 1.98 V, and a figure of 0 means that every output was already within 1 % of
its final value when the ramp passed 1.62 V. The restart figure counts from EN rising after
5 us low at a steady supply. The mismatch samples (fixed seeds 1 to 50) run at tt. The model
row is judged at tt alone, and model_corners prints ss and ff and gates nothing, as do the
stretch rows. The self-test cycles count to the last bit of the word read after BIST_DONE,
which rises after 107 cycles. The figures of each row are defined in the row's own "about"
text in its configuration.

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

Outputs with EN low
-------------------

With EN low every gate line sits on its off rail, and each output carries only leakage.
Outside CI, ``signoff sim benches/datasheet.toml enable --corner C`` (extracted view) holds
every lane at its normal load, with the gate controls as in normal mode, and averages each
output's current from 18 us to 20 us after EN falls.

======================================  ==========  ==========  ==========
Figure                                  tt          ss          ff
======================================  ==========  ==========  ==========
Each sink, EN low (into the pin)        0.28 nA     0.19 nA     7.4 nA
Each source, EN low (out of the pin)    0.38 nA     0.36 nA     65.5 nA
Each sink, EN high                      19.99 uA    18.65 uA    23.92 uA
Each source, EN high                    20.03 uA    18.67 uA    24.02 uA
REF_OK, EN low                          0 V         0 V         0 V
======================================  ==========  ==========  ==========

The EN-high rows are the operating point of the same run, 2 us before EN falls. At ff and
100 C the leakage of the output devices of the
sources reaches 65 nA, 0.27 % of the enabled current.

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

Output noise
------------

The current noise of each output comes from ngspice's .noise on the whole analog macro
(``signoff sim benches/datasheet.toml noise --corner C``, outside CI, extracted view).
ngspice has no periodic noise analysis, so the figures are an estimate at the operating
point of normal mode: every lane switch closed, every test-pad and sense switch open and
every output on its lane load. The deck drives the switch controls from sources, because
in an operating point the cosimulated sequencer holds them low. The noise is that of the
current at the pin, taken through a zero-volt source in series with it, so the lane's own
1 kOhm resistor does not count. Sink 0 and source 0 stand for their groups.

==========================================  ==============  ==============  ==============
Figure                                      tt              ss              ff
==========================================  ==============  ==============  ==============
Sink, spot noise at 1 kHz                   20.9 pA/rtHz    20.0 pA/rtHz    23.8 pA/rtHz
Sink, at 100 kHz                            8.0             7.5             9.4
Sink, at 1 MHz                              7.7             7.2             9.3
Sink, at 10 MHz                             3.4             3.2             3.9
Sink, integrated 1 kHz to 100 MHz           31.8 nA rms     30.2 nA rms     36.6 nA rms
Source, spot noise at 1 kHz                 29.5 pA/rtHz    28.2 pA/rtHz    33.8 pA/rtHz
Source, at 100 kHz                          10.0            9.4             11.8
Source, at 1 MHz                            8.4             7.7             10.2
Source, at 10 MHz                           2.0             1.9             2.3
Source, integrated 1 kHz to 100 MHz         24.6 nA rms     22.6 nA rms     30.2 nA rms
==========================================  ==============  ==============  ==============

The noise falls from 1 kHz to about 100 kHz, stays nearly flat to 1 MHz and falls again
above it. R_REF's own thermal noise makes up 2.2 % to 2.6 % of the integrated noise power.
The integrated noise is 0.12 % to 0.16 % of the output current at every corner.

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

Outside the self-test the windows are not read. In mission mode VTH_SRC_LO and VTH_SRC_HI
should be tied to VDD and VTH_SNK_LO and VTH_SNK_HI to VSS. With no output on them
SENSE_SRC rests at VSS and SENSE_SNK at VDD, so each comparator then sits decided and its
output does not toggle. Their tails are biased from PB and NB whatever their inputs, and no
output depends on the comparators. This tie follows from the circuit and was not simulated.

Clock and reset
---------------

Every flip-flop of megmira_seq takes the rising edge of CLK, and the flow times CLK at
10 MHz with a 50 % duty, so the duty enters no timing path inside the sequencer. Each phase
must only outlast the flip-flops' minimum pulse width, 0.75 ns high and 0.46 ns low in the
slow Liberty (ss_100C_1v60, sharp edges). The practical bound is the tester's reading of
BIST_SO (see below).

RST_N clears the sequencer asynchronously and needs no running clock. It passes a delay gate
and a buffer to the reset synchroniser, whose flip-flops need 0.68 ns of low RESET_B in the
slow Liberty. A low pulse of at least one CLK period (100 ns) is asked for, which covers
that with a wide margin. Release is synchronised: the sequencer leaves reset on the second
rising CLK edge after RST_N rises, so RST_N may rise at any time against CLK. BIST_EN rides
in the same synchroniser and is taken on the first rising CLK edge after RST_N rises (the
second, if RST_N rises within the flip-flop's recovery time of the first), so BIST_EN must be
steady from RST_N rising until two rising CLK edges later.

=============================================  =========================================
Figure                                         Value
=============================================  =========================================
CLK frequency                                  10 MHz
CLK high and low time, sequencer alone         at least 0.75 ns and 0.46 ns
RST_N low                                      at least 100 ns; no clock needed
RST_N rising against CLK                       free (synchronised, 2 CLK edges)
BIST_EN steady                                 from RST_N rising to the 2nd rising CLK edge
=============================================  =========================================

Into the pad and tester pin, BIST_SO crosses 50 % of VDD up to 42 ns after the buffer's
input changes at ss (25.6 ns at tt), and the sequencer's own clock-to-output adds at most
2.7 ns (slow corner of the flow). A tester must
therefore sample BIST_SO in the last quarter of each cycle, just ahead of the next rising
CLK edge, and not at the falling edge, where BIST_SO is still short of 90 % of VDD at tt and
ss. The selftest bench of CI reads each bit half a period after BIST_DONE crosses 50 %, which
is just before the next rising edge.

Self-test timing
----------------

With BIST_EN high at reset release, the self-test runs once. It spends 12 cycles on each
output: the sense gate closes, the lane gate opens one cycle later, both comparators are
sampled in the eleventh cycle of the slot, and the lane gate closes again before the slot
ends. After output 7 the 8-bit word is shifted out on BIST_SO, output 0 first, and BIST_DONE
rises. From then on BIST_DONE stays high and BIST_SO repeats the word until reset, starting
again with output 0 on the cycle that BIST_DONE rises. A tester that waits for BIST_DONE
therefore samples output 0 just ahead of the next rising clock edge and outputs 1 to 7 ahead
of the seven after it (see Clock and reset). BIST_SO is low from reset until the first shift. A running self-test overrides TEST_EN,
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

Every test switch turns on and off over 0.1 to 0.5 us through its own slow driver, and each
of the 26 controls reaches its driver through a 9.9 kOhm resistor of control_filter, so that
the sequencer's edges draw their charge from VDD over about a nanosecond. Two decks of CI
hold every output that is not selected within 2 % of its quiet value, with a tester on
TEST_PAD through 50 Ohm and 2 pF (high impedance in sense mode, forcing the lane voltage of
the selected polarity in pad mode, its level settling with a time constant of 0.2 us). The
selftest deck (row glitch) covers the two manual readings of the sense voltages and four
self-test runs. The walk deck (row glitch_walk, configuration walk) takes sinks 0 and 3 to
their sense node, sinks 0 and 3 and sources 0 and 3 to TEST_PAD and sources 0 and 3 to their
sense node, and asserts RST_N while source 3 sits on its sense node. An output counts as
selected from 5 ns before its first switch moves until 1 us after its switches are back,
which covers its own lane's recovery. Both figures run from the first reset release to the
end of the run. The walk deck was also run once at every crossing of process with both
supply ends and both temperature ends, outside CI (``bash benches/range.sh walk 2
signoff/walk.toml``, extracted view), and so was the selftest deck (``bash benches/range.sh
selftest 2``):

===============  ==========  ==========  ==========  ==========
Crossing         walk        selftest    pass bits   cycles
                 glitch %    glitch %
===============  ==========  ==========  ==========  ==========
tt 1.62 V 0 C    0.554       0.696       8           114
tt 1.62 V 100 C  0.470       0.680       8           114
tt 1.98 V 0 C    0.940       1.170       8           114
tt 1.98 V 100 C  0.822       0.880       8           114
ss 1.62 V 0 C    0.419       0.819       8           114
ss 1.62 V 100 C  0.395       0.665       8           114
ss 1.98 V 0 C    0.735       1.022       8           114
ss 1.98 V 100 C  0.672       0.759       8           114
ff 1.62 V 0 C    0.650       0.776       8           114
ff 1.62 V 100 C  0.545       0.591       8           114
ff 1.98 V 0 C    1.181       1.201       8           114
ff 1.98 V 100 C  0.984       0.965       8           114
===============  ==========  ==========  ==========  ==========

The pass bits count 8 only when the nominal word is 255 and the runs with the windows moved
and with current diverted give exactly their expected words. The walk runs are on commit
66dc165 with REF_OK loaded straight by its pad (REF_OK and BIST_SO stay still in that
deck), the selftest runs on commit 51b017e and later, with the pad drivers of the fixture;
the selftest runs at tt and at ss with 1.62 V took ref_check before its lower decision was
held on the dips of its copy, which does not reach the outputs.

A reset takes every switch of the selected output back at once, because the gate registers
must be known in reset even with the clock stopped. Its edges move VDD most, and the worst
move of the walk deck comes 1 ns after the reset edge at 1.98 V. A tester should begin to
force TEST_PAD at the voltage that the idle pad holds and move its level slowly, while no
output is on the pad: a step of the pad couples into every output through the off pad
gates.

Reference check
---------------

REF_OK is a gross-fault detector. It is high while the core current lies between two
thresholds that ref_check sets from a reference of its own, on an on-chip poly resistor, and
low outside them and while EN is low. It tells an open or shorted R_REF, or a core far off
its current, and it is not a measure of the output accuracy: at tt it stays high for R_REF
from 1.48 to 6.38 kOhm. It has no clock and changes as soon as its
comparison does, so a user that samples it synchronously must synchronise it, and it is
valid from 5 us after EN rises.

The figures below come from ``make test`` on commit bd9a598 (REF_OK bench of
signoff/megmira.toml and signoff/ref_check.toml, extracted views).

=======================================================  ==============  ==============  ==============
Figure                                                   tt              ss              ff
=======================================================  ==============  ==============  ==============
R_REF above which REF_OK falls (open side)               6.38 kOhm       7.43 kOhm       4.98 kOhm
R_REF below which REF_OK falls (shorted side)            1.48 kOhm       1.68 kOhm       1.33 kOhm
Core current at the lower threshold (REF_OK bench)       7.89 uA         6.23 uA         12.41 uA
Core current at the upper threshold (REF_OK bench)       49.2 uA         38.1 uA         71.5 uA
Lower threshold (ref_check bench)                        8.83 uA         7.23 uA         13.03 uA
Upper threshold (ref_check bench)                        50.2 uA         40.5 uA         73.4 uA
Lower threshold, 50 samples, mean and sigma              8.75, 0.50                      12.90, 0.61
Lower threshold, 50 samples, range                       7.68 to 9.68                    11.58 to 13.98
Upper threshold, 50 samples, mean and sigma              49.6, 2.59                      72.7, 3.00
Upper threshold, 50 samples, range                       43.6 to 56.7                    65.8 to 80.8
REF_OK high after EN (us), 2.76 and 3.06 kOhm            1.68, 1.78      1.81, 1.90      1.64, 1.76
REF_OK low after R_REF opens in operation                0.22 us         0.28 us         0.19 us
REF_OK low after R_REF is shorted in operation           0.075 us        0.086 us        0.073 us
Supply current of ref_check, EN high, 2.76 kOhm          7.20 uA         6.20 uA         8.91 uA
Supply current of ref_check, EN low                      0.12 nA         0.09 nA         0.53 nA
=======================================================  ==============  ==============  ==============

The mismatch samples run at tt and ff, where the lower threshold lies nearest its bound;
ss was not sampled.

The REF_OK bench (``ref_ok``, extracted view) sweeps R_REF for the window and times REF_OK
against EN and against R_REF opened or shorted at 2.91 kOhm in operation. ref_check's own
bench (signoff/ref_check.toml, extracted view) sweeps the core current into PG for the
thresholds, and takes 50 fixed-seed mismatch samples at tt and at ff, every sample inside 5
to 17 uA (lower) and 30 to 150 uA (upper). The core gives about 22.4 uA at ff with R_REF at
3.06 kOhm, far above the lower threshold's spread there.

With R_REF open from EN on, REF_OK stays low from EN rising (ref_ok_fault) and over a 200 us
run (configuration ref_ok_open) at tt, ss and ff, and it stays low at every crossing of
process, supply (1.62 and 1.98 V) and temperature (0 and 100 C) in the REF_OK bench (run
outside CI, design notes). The open core oscillates with a period of 0.15 to 0.5 us, and its
mean current can lie inside the window when cold at 1.98 V, but in every period its current
falls far below the lower threshold. The lower decision is held on those dips, so REF_OK
rises only after the core current has stayed above the lower threshold for about 1.2 us. A
lone dip shorter than about 100 ns does not lower REF_OK. With R_REF shorted from EN on,
REF_OK can pulse high for up to 0.6 us within the first microsecond after EN before it falls
for good. The model switches REF_OK at the R_REF values and with the delays fitted at each
corner by the model bench.

Layout
------

Every leaf of the analog macro is drawn in Magic by one script a block in layout/, with the
kit's device generators. The leaves are not yet placed in one outline, so the routes between
them are still estimates in the top level. The drawn blocks of the analog macro, with both
comparators of each kind, add up to 109,671 um2. Sizes are read from the built GDS and areas
from each block's own configuration in ``make test`` on commit bd9a598.

==============  ===================  =========  ======================================================
Cell            Size                 Area       Contents
==============  ===================  =========  ======================================================
bias_core       171.5 um x 130.6 um  22398 um2  beta multiplier, cascode bias, start-up, feeds, 4.1 pF
mirror_n        139.2 um x 40.6 um   5656 um2   Wilson master and four sink stacks, nfet_01v8_lvt
mirror_p        233.4 um x 93.6 um   21837 um2  Wilson master and four source stacks, pfet_01v8_lvt
decap_n         69.9 um x 101.1 um   7071 um2   MIMs of NA (5.5 pF) and NB (1.8 pF) to VSS
decap_p         103.0 um x 101.1 um  10414 um2  MIMs of PA (9.1 pF) and PB (3.6 pF) to VDD
test_mux        245.3 um x 58.0 um   14229 um2  26 switches with their slow drivers, sinks above, sources below
sense_res       14.8 um x 57.9 um    855 um2    two 25 kOhm res_high_po bars, each between two dummies
comparator_p    59.5 um x 25.2 um    1497 um2   pmos pair in its own n-well on TAIL; two in the macro
comparator_n    54.0 um x 19.7 um    1062 um2   two in the macro
ref_check       262.7 um x 82.7 um   21735 um2  reference check, its poly resistor, the interleaved window row
control_filter  24.3 um x 14.7 um    358 um2    26 res_high_po bars of 9.9 kOhm, a dummy at each end
==============  ===================  =========  ======================================================

megmira_seq goes through the stock OpenROAD flow on sky130hd as a separate block: a die of
129.6 um by 129.6 um (16,805 um2) with 6,934 um2 of cells at 48 % utilisation in the flow
bench of the same run.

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
error and matches its schematic in LVS, in its own configuration. In test_mux each output's pad, lane and sense
switches sit side by side at its pin, which keeps each sink node inside the row sink_node of
test_mux (at most 25 fF), and a VSS track runs between the test pad bus and each sense bus. In each comparator the input pair and the
loads form common-centroid rows with dummies. Antenna and density rules are not run by CI. Magic's antenna check, run once outside CI,
found no violation in any drawn block (bias_core, test_mux, ref_check and control_filter
on this release's GDS).

==============  ===========================================================================
Cell            Pins
==============  ===========================================================================
bias_core       VDD, VSS, EN, RREF, PFEED, NFEED, ENB, PG, PG1
mirror_n        VDD, VSS, ENB, NA, NB, NB1, SNK0 to SNK3, TAIL0, TAIL1
mirror_p        VDD, VSS, EN, PA, PB, PB1, SRC0 to SRC3, TAIL0, TAIL1
decap_n         VSS, NA, NB
decap_p         VDD, VSS, PA, PB
test_mux        VDD, VSS, SNK0 to SNK3, SRC0 to SRC3, ISNK0 to ISNK3, ISRC0 to ISRC3,
                SENSE_SNK, SENSE_SRC, TEST_PAD, LANE0 to LANE7, PADG0 to PADG7, SENSEG0 to
                SENSEG7, SNSPAD_SNK, SNSPAD_SRC
sense_res       VDD, VSS, SENSE_SNK, SENSE_SRC
comparator_p/n  VDD, VSS, INP, INM, TAIL, OUT
ref_check       VDD, VSS, EN, PG, REF_OK
control_filter  VSS, LANE0 to LANE7, PADG0 to PADG7, SENSEG0 to SENSEG7, SNSPAD_SNK,
                SNSPAD_SRC, and each of them with _SLOW on the side of test_mux
==============  ===========================================================================

NB1, PB1 and PG1 bring out a gate line on each side of a loop, so that the stability bench
can open it, and the top level joins each pair. TAIL0 and TAIL1 are the comparator tail
currents.

Behaviour to know
-----------------

Spread without trim
   Mismatch moves each group together as well as its outputs apart, because the core and the
   two Wilson masters carry their own mismatch. Over the 50 fixed-seed samples at tt the mean
   of the sinks lies between 18.74 uA and 20.95 uA (sigma 0.46 uA) and the mean of the sources
   between 18.67 uA and 21.51 uA (sigma 0.68 uA), from ``make plots``
   (``signoff sim benches/datasheet.toml mismatch_spread --corner tt --samples 50``, extracted
   view). An untrimmed part can therefore leave the 19 to 21 uA that the specification sets
   for the typical device, while each output stays within the mismatch row of its group's
   mean.

Temperature
   The current follows 1/(mobility) through the constant-gm loop and rises by about 27 %
   from 0 C to 100 C (51 to 53 nA/C) at the tt, ss and ff corners, which move it by less
   than 0.3 uA at one temperature (``make plots``, extracted view). That sweep does not run
   the skewed corners (sf, fs). They spread the current further at 100 C, and at fs it rises
   more steeply. R_REF is taken with no temperature coefficient.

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
   1.62 V. After EN rises at a steady supply the outputs settle within the time that row
   startup_enable gives at each corner. In that restart the sinks
   overshoot to about 34 uA at tt and 69 uA at ff for 0.1 to 0.2 us, and at ff the supply
   ramp takes the outputs to about 30 uA for a similar time (read off the start-up plot,
   extracted view). No row of the specification bounds these peaks, and a lane that cannot
   take them must be held off until the restart time has passed. EN low pulls every gate line
   to its off rail, so every output stops.

Model
-----

model/megmira_model.sv is a real-number SystemVerilog model for a system testbench (Icarus
13 accepts its real ports). It includes model/megmira_model_defaults.svh by its path from the
project's root, so it is compiled from that root or with the root given by ``-I``. It gives
each output current as

.. math::

   I_k = G_k \, I_{core} \left(1 + s\,\Delta V + a\,\Delta T + b\,\Delta T^2 + c\,\Delta V \Delta T\right)
         \, L_p(V_{DD}) \, F_p(R_{REF})

with :math:`\Delta V = \max(V_{DD}, 1.62) - 1.8` V and :math:`\Delta T = T - 27` C, held at
zero until T_START after EN is high and VDD is at or above VDD_DROP. Losing either condition
stops the outputs at once, and the delay starts again when both are good. Below 1.62 V each
polarity loses current along an exponential,
:math:`L_p = 1 - k_p \left(e^{(1.62 - V_{DD})/v_p} - 1\right)`, down to the dropout supply
VDD_DROP, where the first output has left 1 % of its 1.62 V value. Below it the outputs are zero. Over the specified R_REF range the
current follows :math:`F_p = (2.91\,\mathrm{k\Omega} / R_{REF})^{e}`, bounded by what the macro gives at its operating point with R_REF open
and shorted. It routes each output to
its lane, TEST_PAD or its sense resistor as the gate controls of megmira_seq say, and gives
the two sense voltages and the four comparator decisions.

REF_OK is low at time zero and while EN is low or VDD is below VDD_DROP. It is high while the
core current :math:`I = I_{core}(\ldots) F_{sink}(R_{REF})` lies between I_REF_LOW and
I_REF_HIGH, which the model bench takes at the R_REF where the transistors' REF_OK falls, so
the model switches where the macro does at that corner (row model_ref_ok, every R_REF of the
sweep). After enable it rises :math:`\tau \ln(I / (I - I_{REF\_LOW}))` after EN and the supply
are both good, with :math:`\tau` = REF_OK_RISE_TAU. It falls T_REF_OK_UNDER after the current
drops below the window (R_REF open) and T_REF_OK_OVER after it rises above it (R_REF shorted),
and rises again T_REF_OK_RETURN after the current is back inside, so a shorter excursion does
not show. These delays are fitted at each corner on the core and its detector and compared with
them (rows model_ref_ok_rise and model_ref_ok_fall, within 0.3 us). The transistors' own delays
are given under Reference check.

The model bench fits every parameter from block simulations at the corner that it runs in and
compares the model with the whole macro on transistors there, at 1.60 V, at VDD_DROP and with
R_REF open and shorted as well. Its defaults are the fit at tt of the release run, generated into
model/megmira_model_defaults.svh by model/extract.py, and the row model_defaults holds them
equal to the fit of the run.

An unknown EN while VDD is at or above VDD_DROP, an unknown gate control while EN is high and
VDD is at or above VDD_DROP, or a supply, temperature or R_REF that is not a number stops the
simulation with an error. A power-up with VDD at 0 V, EN low and megmira_seq held in reset
until its outputs are known therefore runs without error. A supply outside 1.62 to 1.98 V
(0 V counts as off) or a temperature outside 0 to 100 C gives one warning each time it leaves
the range.

==============================  =======================================================
Parameter                       Meaning
==============================  =======================================================
I_CORE                          core current at 1.8 V, 27 C and 2.91 kOhm
GAIN0 to GAIN3                  each sink over the core current
GAIN4 to GAIN7                  each source over the core current
SUPPLY_COEF                     s, relative change with VDD
TEMP_COEF                       a, relative change with temperature
TEMP_COEF2                      b
SUPPLY_TEMP_COEF                c
VDD_DROP                        dropout supply
SNK_DROP_COEF, SNK_DROP_SLOPE   k and v of the sinks below 1.62 V
SRC_DROP_COEF, SRC_DROP_SLOPE   k and v of the sources below 1.62 V
RREF_EXP                        e
RREF_OPEN_SNK, RREF_OPEN_SRC    each polarity with R_REF open, over its nominal current
RREF_SHORT_SNK, RREF_SHORT_SRC  each polarity with R_REF shorted, likewise
T_START                         outputs after EN and the supply are both good
R_SENSE_SRC, R_SENSE_SNK        sense resistors at 27 C, with their own coefficients
I_REF_LOW, I_REF_HIGH           core currents at which REF_OK falls
REF_OK_RISE_TAU                 time constant of REF_OK's rise after enable
T_REF_OK_UNDER                  REF_OK's fall after the current drops below the window
T_REF_OK_OVER                   REF_OK's fall after the current rises above the window
T_REF_OK_RETURN                 REF_OK's rise after the current returns into the window
==============================  =======================================================

The model leaves out the leakage of test_mux's off gates, which takes 51 nA (0.21 %) from a sink
at ff and 100 C, the overshoot after EN, the slow turn of the test switches, and the
oscillation of the outputs with R_REF open. Its low-supply and R_REF fits are taken at the
corner's own temperature only, and REF_OK's return into the window is fitted only from the
shorted side.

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
