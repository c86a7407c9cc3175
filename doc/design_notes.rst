Design notes
============

Each entry is a failure met while the circuit was built and drawn, with the bench and corner
that showed it, its cause and the fix. Each entry names its run and view, and entries without
a view come from schematic simulations. Runs named "scratch" used a stand-alone ngspice deck
around one block outside the project; the others are project benches run through ``signoff
sim``.

Reference and feeds (bias_core)
-------------------------------

No restart after an EN pulse
   Scratch bench, tt. After EN went low and high at a steady supply the core stayed at zero
   current. The start-up pull-down acted only on the PMOS gate line, while the PMOS cascode
   bias stayed at VDD and the NMOS cascode bias at VSS, and each cascode bias needs the other
   branch to run. A second start-up device now pulls the PMOS cascode line down as well. The
   startup bench pulses EN after every ramp and prints ``enable_settle_us`` (0.91 to 1.45 us).

Start-up pull-up outside the kit's model range
   ss. A pfet_01v8 of 0.42 um by 20 um stopped ngspice with a negative Pclm. It is now
   0.5 um by 10 um, which still limits the pull-up to about 1 uA.

PMOS mirror in triode
   Scratch bench. The P feed margin was -0.054 V at tt and -0.050 V at ss, because the PMOS
   cascode bias sat too high with 40 um devices. The cascodes were widened to 80 um and the
   bias diode narrowed to 1.6 um, giving +0.088 V and +0.076 V.

Supply sensitivity of the core
   Startup bench, ss, ramp of 1 ms to 1.98 V: ``settle_us`` was 7.86 us, because the outputs
   moved 1.07 % between 1.63 V and 1.98 V. With cascodes of 1 um, each cascode's VDS follows
   VDD on one side only. Lengths of 2 um (NMOS cascodes, PMOS mirror) and 4 um (PMOS cascodes)
   brought the core to 0.17 % and the supply row to 0.36 % at ss.

Drift after the EN pulse
   Scratch bench, tt. Trapezoidal integration left a slow drift of about 1 % in the lane
   currents after the enable pulse, so ``enable_settle_us`` never settled. The startup deck
   integrates with Gear. A tighter reltol also removed it but cost 3 to 10 times the run time.

Bench fixture
-------------

Plain ESD diodes break the operating point at RREF
   gm bench, every corner: 1.19 at tt and 1.19 at ff, with the output current at 25.6 uA
   instead of 20 uA, and 1 ms start-up runs over 20 minutes. The kit's plain
   sky130_fd_pr__diode_pd2nw_05v5 puts a series resistance of about 1e-12 Ohm inside the
   junction, a branch that double precision cannot balance against a 20 uA node. The answer
   also changed with the solver (25.6, 22.3 and 18.6 uA). The fixture now uses the kit's ESD
   variants (sky130_fd_pr__diode_pd2nw_05v5_esd and _pw2nd_05v5_esd), which carry a
   1.1 Ohm resistor outside a junction without internal series resistance. A two-node
   check gives 20.000 uA through the resistor with them, 18.77 uA with the plain diodes.
   gm is now 1.001 at tt.

One Icarus run per ngspice process
   main bench, tt. A second ``tran`` in the same deck (to read the feed margins) stopped
   d_cosim with "This VVP simulation has already run" and voided the run. Every deck that
   contains the sequencer now runs one transient. The main bench saves the feed devices'
   VDSAT with the lane nodes, and the selftest bench moves between its phases with
   ``stop``, ``alter`` and ``resume``.

Cosimulation stood still
   selftest bench, tt. Without a timescale, Icarus counted in seconds, so the sequencer
   never advanced. rtl/megmira_seq.sv sets ``timescale 1ns / 1ps``.

Start-up measurement with nothing to find
   startup bench, every corner. When every output is already inside its 1 % band as the
   ramp passes 1.62 V, the measure of the last band crossing finds nothing, and signoff voided
   the run. The deck starts that measure from a value that it tests, and the bench lists it
   in ``may_fail``. A dead output or one that never settles still prints 1000 us.

Steering tree (mirror_n, mirror_p, decaps)
------------------------------------------

Source ripple from the source-tied n-wells
   Ripple bench with ideal feeds, tt: the sources moved 4.8 % 2 ns after an edge. Each PMOS
   top device sat in an n-well tied to its source, the node between the two devices of the
   stack. When VDD steps, that node must follow, and its well-to-substrate and drain-junction
   charge (about 0.26 pF times 50 mV) comes out of the output current with a time constant
   near 7 ns. Resizing the top device (W of 100 to 400 um, L of 1 or 2 um) gave 3.7 to 7.5 %,
   and more MIM on PA made it worse. An RC filter on the output gates reached 0.95 %. The
   output stacks' top devices now have their n-well on VDD. Their body effect lowers the
   bottom device's VSD to about 0.4 V at ss, 0 C, which is still well above VDSAT; the two
   master top devices keep their wells on their sources, because the master's headroom
   needs their lower threshold. The sources now move 0.47 % at tt on the whole macro. The
   well of each master top device is kept as an estimated junction load.

Sink ripple from the top device's drain junction
   Ripple bench with ideal feeds, tt: 0.64 % on the sinks. Narrowing the NMOS top unit from
   100 um to 50 um halves the junction on the sink output node: 0.32 %.

Whole-macro ripple
   Ripple bench, whole macro, before the fixture's ESD diodes were replaced and with the
   RC filter on the source gates: 2.2 % (tt), 9.6 % (ss) and 8.1 % (ff) on the sinks, and
   1.5 %, 4.4 % and 3.4 % on the sources. Scratch copies of those runs showed both feed
   currents moving by 14 to 21 % within 40 ns of the wave starting at ss and ff, with
   ringing near 15 MHz at ff. The cause was not isolated further: after the ESD variants
   went into the fixture and the source wells moved to VDD, the same bench gives 0.47 to
   0.81 % (tt), 0.68 to 0.72 % (ss) and 0.21 to 0.65 % (ff). With wire-load estimates on
   the output and sense nodes of test_mux (10 fF on each output node) it gives 0.47 to
   0.93 %, 0.72 to 0.74 % and 0.23 to 0.78 %, the sinks being the worse group at tt and ff.

Too little decoupling on NA
   Ripple bench, whole macro: two MIM units on NA let the feed's disturbance through
   (11.5 % at ss, 10.6 % at ff, when the fixture's ESD diodes still disturbed the core). Three
   units are kept.

Wrong-rail coupling of PB
   The master's top device Q3 keeps its well on PB, which puts about 2 % of C(PB) on VSS
   against the 0.3 % that the ripple budget allows. Its effect is about 0.5 mV on PB, or
   0.7 % of the output, and the ripple row holds with it at every corner.

Drawn steering tree (mirror_n, mirror_p)
----------------------------------------

mirror_n and mirror_p are drawn by layout/mirror_n.tcl and layout/mirror_p.tcl with the
kit's device generator. The bottom devices of each polarity form one common-centroid row of
two-finger units (drain in the middle, every unit in the same orientation), with dummies at
both ends whose four terminals sit on the off rail. The top devices form a second row,
placed the same way, each unit on its own diffusion. A p+ ring on VSS surrounds mirror_n.
An n+ ring on VDD surrounds mirror_p's n-wells, and a p+ ring on VSS surrounds that. Tails
and enable switches sit outside the rows. mirror_n is 139.2 um by 40.6 um (5656 um2) and
mirror_p 233.4 um by 93.6 um (21837 um2).

Latch-up distance in mirror_n
   Magic's full rules, 48 errors of LU.2: the lower part of the top row lay more than 15 um
   from a tap of the ring. A p+ tap bar now runs between the two rows.

Local interconnect at the ring corners
   Magic's full rules, 8 errors of li.5 on mirror_n's ring: the local interconnect covered
   the corner tap contacts by less than 0.08 um. It is 0.33 um wide now.

Sink output node near its budget
   Extraction of mirror_n: the first drawing put 12.35 fF of wire on SNK0, 24.3 fF with the
   drain junction at ss against the 25 fF that the ripple budget allows. Metal1 now covers
   only the top quarter of each top unit's drain column, and the output tracks are 0.3 um
   wide on a 1.5 um pitch. The wire is 6.6 to 9.0 fF, and NA and NB see 2.2 fF and 1.7 fF
   of VDD instead of 3.0 fF each.

Source straps cut off with the drain metal
   LVS of mirror_n, 29 drawn devices against 14: the generator calls the two outer columns
   of a two-finger unit drains, so shortening the drain metal cut the source straps off.
   The shortening now applies to the middle column (``viasrc -25``).

Source outputs 1 % low against the input
   mirror_p bench, 1.10 % at ss and 1.15 % at ff on the schematic and on the extraction
   alike (0.90 % at tt), against the 1 % of the block's row. Q4 (MT1) sat in an n-well on its
   own source, without body effect, while every output top device has its well on VDD. The
   outputs' bottom devices therefore ran at less VSD than Q1 (0.434 V against 0.535 V at
   tt), and the loop sets Q1's current, not theirs. Q4's well is on VDD now, as in the
   output tops: 0.005 %, 0.012 % and 0.088 % at tt, ss and ff. Q3 (MT2) keeps its own
   well on PB, since PA and the N feed's headroom depend on Q3 alone (PA stays at 0.335 V
   at ss). The source outputs of the whole macro moved from 19.86 uA to 20.04 uA at tt.

Bottom-plate estimate left floating
   stability bench, every corner: the operating point failed on a singular matrix at the
   decap_p sheet's VSS, and no loop was measured. The MIM bottom-plate estimate CBP had
   moved into decap_p, whose ports had no VSS, so it hung on a local node. decap_p now has
   a VSS port, and the top level and the stability bench join it to VSS.

Extracted line and output capacitance
   From the extraction that signoff runs (capacitance only), against the estimates that the
   mirror sheets held before they were drawn. The output estimates of test_mux (10 fF, the
   route from the stack to the lane gate at the pin) stay, because test_mux is not drawn.

   ==========  ===============  ==========================  ==================================
   Net         Total            To the other rail           Estimate before drawing
   ==========  ===============  ==========================  ==================================
   NA          55.9 fF          2.2 fF (VDD)                5 fF to VDD
   NB          110.5 fF         1.7 fF (VDD)                2 fF to VDD
   NB1         28.9 fF          0                           none
   SNK0..3     6.6 to 9.0 fF    0.1 to 0.2 fF (VDD)         none in mirror_n
   PA          445 fF           46.6 fF (VSS)               5 fF to VSS
   PB          516 fF           178 fF (VSS)                2 fF to VSS and a well diode of
                                                            1389 um2 (Q3's well)
   PB1         65.7 fF          2.3 fF (VSS)                none
   PM          160 fF           3.7 fF (VSS)                a well diode of 1389 um2, gone
                                                            with Q4's well on VDD
   SRC0..3     68.4 to 71.3 fF  2.0 to 3.9 fF (VSS)         none in mirror_p
   ==========  ===============  ==========================  ==================================

   Most of PB's share on VSS is Q3's own well (about 156 fF, 1296 um2 at 0.12 fF/um2 in
   Magic's rules). Each source output carries about 36 fF to PA and 13 fF to its PMID node
   inside its four top units, from the drain columns beside the gate.

Feed into an unpowered block
   mirror_n bench: a constant 20 uA feed into a supply still at 0 V put the input node at
   117 V in the first operating point. The feed ramps with the supply now.

No substrate tie in mirror_p
   Reading mirror_p's GDS: it drew no p+ tap outside its n-wells, and its extraction put
   1957 fF on an untied substrate node, which the simulator ties to ground by itself. PB's
   178 fF to VSS assumed a tie that the block did not draw. A p+ ring on VSS now surrounds
   the n+ ring, joined to the VSS track through via1 along its length. The extraction names
   no untied substrate node, the block grew to 233.4 um by 93.6 um (21837 um2), and its row
   gives 0.005 %, 0.012 % and 0.088 % at tt, ss and ff, as before.

Finger count of mirror_n's top devices
   Reading mirror_n's schematic against its script: each top device was W 50 um in two
   fingers on the sheet and two units of two 12.5 um fingers in the layout. LVS compares
   total width, so it passed. The sheet now draws four fingers (``nf = 4``), as the layout.

Shared drawing primitives
   Every script sources layout/draw.tcl for a rectangle, a horizontal or vertical wire, the
   three via stacks, a p+ tap or ring, a port label, a kit device placed at its centre, and
   a column of 30 um MIM units with the generator's unit geometry, which both decaps use.
   Each script keeps its own floor plan, matching order and straps. mirror_n and mirror_p
   were moved onto the shared file first, and the MIM column and bias_core's switch
   placement were folded into procedures once the blocks were drawn. After each move a
   KLayout XOR of every layer of each GDS against the one drawn before found no
   difference.

Drawn core and decoupling (bias_core, decap_n, decap_p)
-------------------------------------------------------

layout/bias_core.tcl draws M1 between the four M2 units (M2A M2B M1 M2C M2D) in one
NMOS row, with a dummy at each end and the N feed and the quarter device beyond them. The
mirror devices MP1, MP2 and MFP, each split into four 20 um units, share one PMOS row with
MP3 in the order A B C A B C P C B A C B A and a dummy at each end, so each group has its
centroid at the row's middle. The cascodes sit in rows beside their devices, the start-up
and enable switches stand outside the matched rows on the left, and the PG decoupling (four
22.5 um MIM cells, 4.1 pF) lies right of the NMOS rows with its bottom plate on VDD. A p+
ring on VSS surrounds the NMOS and an n-well with its own ring holds every PMOS. The block
is 171.5 um by 130.6 um (22398 um2). layout/decap_n.tcl and layout/decap_p.tcl draw each
line's MIM units in columns of the kit's generator, bottom plates joined by a metal3 plate
on the line's rail, each line leaving straight up on metal4, inside a p+ ring on VSS.
decap_n is 69.9 um by 101.1 um and decap_p 103.0 um by 101.1 um.

The MIM counts did not change with the drawing (NA 3, NB 1, PA 5, PB 2 units of 30 um).
With caps low at ff, the weaker corner for the loop, the stability bench gives the Wilson
loops 78.1 and 82.2 deg, far above the 60 deg row, so the counts are set by the ripple rows
rather than by the loop.

C2 leaves the core
   C2, an 80 fF estimate of C1's bottom plate to VSS, would have counted that plate twice
   once the core was extracted. It left the sheet when bias_core was drawn, with the MIM
   itself split into four cells to fit beside the NMOS rows. CBP, the estimate of the
   decaps' bottom plates, and the 50 fF wire estimates of the four lines left decap_n and
   decap_p for the same reason.

MIM top plate counted twice
   decap_n and decap_p rows: with the generator's full top-plate contact cover, Magic
   counts the metal4 over each unit's bottom plate as wire capacitance (84 aF/um2), where
   the MIM's own top plate screens it, which adds about 4 % of the device to its line. The top-plate contacts now cover the middle fifth of each unit (``ccov
   20``), and every line is within 1.4 % of its schematic at every corner.

Feed margin probes after extraction
   main bench, tt, with bias_core extracted: the feed margin read the VDSAT of four devices
   inside the core by their schematic names, which the extraction replaces. The main bench
   now prints the output currents alone, and the feed margin moved to the datasheet deck
   benches/datasheet/feed.sp, which runs on the schematic view.

Planted faults on drawn blocks
   With bias_core and decap_n extracted, a patch of the schematic alone no longer reaches
   the whole-macro benches, and it fails LVS. The faults core_m2_half and wilson_decap now
   patch the sheet and the layout script alike. core_m2_half ties the two last M2 units off
   as dummies in the matched row, which LVS drops, and signoff/bias_core.toml carries the
   fault as well. wilson_decap exchanges the two lines of decap_n at their pins, so NA
   carries the 1.8 pF unit. A first look at it, one stability run at tt in a patched copy,
   gave the N loop 58.5 deg against the row's 60, with LVS still matching, and the faults
   check of CI found both faults caught by their rows.

Antennas
   Magic's ``antennacheck`` (``extract all`` of the built GDS, then ``antennacheck``) was
   run once on each drawn block outside CI. It reported no violation on bias_core,
   decap_n, decap_p, mirror_n or mirror_p. The same commands on a scratch cell with a
   2 mm local-interconnect wire on a minimum NMOS gate reported one violation (ratio 14227
   against 400), so the check does see a gate on a long wire. The same commands on the
   GDS of test_mux, sense_res, comparator_p, comparator_n and ref_check of the previous
   release reported no violation either, and so did those of bias_core, test_mux, ref_check
   and control_filter as built from commit bd9a598.

PG capacitor and N feed of the core
   bias_core's extraction (``signoff extract signoff/bias_core.toml``). C1 was drawn with the
   generator's full top-plate contact cover, and Magic counted the metal4 over the bottom plate
   as 224.9 fF of wire capacitance from PG to VDD beside the MIM device. With the cover of the
   decap columns (the middle fifth of each cell) the figure is 87.7 fF. MFN, the copy of M1
   that feeds every sink, stood beyond the end dummy of the NMOS row. It is now two one-finger
   halves, MFNA and MFNB, at the ends of the row MFNA M2A M2B M1 M2C M2D MFNB inside its
   dummies, each finger 20 um by 2 um as in M1.

Test path (test_mux, sense_res, comparators)
--------------------------------------------

Sink lane gate against ripple
   Scratch bench, ss: a sink lane gate of 32 um (PMOS) and 16 um (NMOS) gave 3.1 % ripple,
   from channel charge that follows VDD. The gate is now 4 um by 0.5 um (PMOS) and 8 um
   (NMOS), for 0.62 %. Its on-resistance is 2.5 kOhm at ss, about 50 mV of drop at 20 uA,
   which the sink's output resistance absorbs.

Leakage of short PMOS gates
   Scratch bench, ff, 100 C: a pfet_01v8_lvt of L 0.35 um leaked 0.37 uA with W of 2 um.
   At L 0.5 um it leaks 54 to 60 nA. The test_mux bench then found a sink output's pad and
   sense gates together at 103.8 nA at ff on the schematic, against the 100 nA of its row,
   each pmos leaking 52 nA with the sense node resting at VDD. Those pmos (and the sink
   pad-to-sense gate's) are 0.6 um long now, 25.7 nA each, which raises the sink sense gate
   from 12.5 to 14.1 kOhm at ss, 0 C. A regular-threshold pfet of the same size leaks 3 pA
   but does not conduct at ss with the node at 1.06 V.

Slow sense gates
   Scratch bench, ss: regular-threshold minimum sense gates reached 31 kOhm on the sink
   side. They use low-threshold devices now (10.6 kOhm at ss).

Comparator output stuck near its common source
   Scratch bench, tt: the comparator_n output reached only 1.34 V with a ratioed stage, and
   at ff, 1.98 V the NMOS pair's common source sits near 1.0 V, above an ordinary inverter's
   threshold. A gain device that copies the load, against a weak pull-down, now follows the
   mirror's balance point, and a minimum inverter restores full levels. At ff with the sink
   node near 1.48 V the offset is about 1 mV and the output swings rail to rail.

Pull-down outside the kit's model range
   ss: an nfet_01v8 of 0.42 um by 20 um failed the model check with a negative Pclm. The
   pull-down is two devices of L 8 um in series.

PMOS pair in triode
   Scratch bench, ff: comparator_p's offset was 27 mV with a 0.4 V input, because the pair's
   VSD was only 0.1 V with a regular-threshold load. A low-threshold load fixed it.

Comparator offset
   Scratch bench, 30 mismatch draws at tt: comparator_p had a sigma of 4.1 mV with an 8 um by
   2 um pair. A 16 um pair gives 3.0 mV, and comparator_n gives 3.0 mV, about 9 mV at 3 sigma
   against the 15 mV budget.

Drawn test path and reference check
-----------------------------------

layout/sense_res.tcl draws each sense resistor as the middle bar of three 52 um bars of
res_high_po_0p69 from the kit's generator, the outer two dummies with both ends on the
guard ring. The sink resistor sits in an n-well whose n+ ring is VDD, its own body as in
the sheet, and the source resistor in a p+ ring on VSS, which also ties the block's
substrate. layout/comparator_p.tcl and layout/comparator_n.tcl draw the input pair and the
loads each as one common-centroid row (dummy M1 M2 M2 M1 dummy, and dummy M3 M4 M5 M5 M4
M3 dummy), with comparator_p's pair in its own n-well on TAIL, so the sheets give M1 to M5
two fingers each. layout/test_mux.tcl places the three channels of each output at its pin.

Switches that throw the outputs they leave alone
   Scratch selftest runs at tt with the test path as its schematic and the pad-to-sense
   gate closing on the same edge as the output's sense gate (as before this release): an
   unselected output moved by 4.8 % (sink 1 as sink 0 went to its sense node), 6.3 %
   (source 1 as source 0 did) and 5.9 % in the self-test, and the selected sink's own lane
   peaked at 219 uA. Every transmission gate was driven by a minimum inverter from the
   sequencer's buffers and switched in about 0.1 ns, so the output's drain met a node that
   sat at another voltage at once (the sense node at its rail with the comparators' inputs,
   or TEST_PAD with the pad and the tester's 2 pF), and the step reached the other outputs
   of its polarity through their shared gate lines.

   Attempt 1, sequence only: the pad-to-sense gate closing three cycles ahead of the sense
   gate left 5.9 % at tt, at the start of the self-test slots. Attempt 2, a scratch 100 ns
   RC on the gates of the sense and pad-to-sense switches only: 3.3 % at tt, now at the
   lane and pad switches' edges. Attempt 3, the same RC on every switch: 0.93 % at tt.
   The fix draws that with kit devices: each switch has a driver of two weak inverters
   (pfet 0.42 um by 6 um and nfet 0.42 um by 16 um, the second one's pfet 2 um long) with a
   0.3 pF MOS capacitor on each switch gate, so a switch turns on in 0.13 to 0.27 us and
   off in 0.16 to 0.46 us over the corners (scratch deck of one driver). With it the
   scratch runs gave 1.59 % at tt, at a reset that struck during a manual request.

Drawing test_mux
   The kit's generator puts a multi-finger device's gate contacts on alternate sides at L
   0.15 um, which traps the middle drain column, so each lane nmos is drawn with one finger
   (8 um for a sink, 12 um for a source), which adds 1.4 fF to the sink node on the
   schematic. The first extraction gave each sink node 25.94 fF at tt (25.58 at ss, 25.15 at
   ff) against the 25 fF of its row. Metal1 now covers only the gap end of each switch's
   contact columns, and the output strap and riser are 0.2 um and 0.3 um wide, for 24.36 fF
   at tt. Of the wiring, 2.1 fF couples to the lane pin and 1.6 fF to VSS. Magic's full rules
   first found 47 latch-up spacing errors (LU.2), the source row's switch nmos more than 15 um
   from a tap, so each row's p+ ring now runs right above its switches.

Make before break lost at the slow corner
   Scratch selftest run at ss with the slow switches and one cycle between a pad gate
   closing and the lane gate opening: the sinks moved by 3.1 % and the sources by 2.6 %
   while an output went to the pad. The pad switch's nmos gate took 0.5 us to rise at ss
   (its pfet, whose source sits at the 0.9 V lane voltage, barely conducts), so the lane
   opened first and the output's drain fell from 0.84 V to 0.51 V. The second inverter's
   pfet is now 2 um long (0.27 us at ss), and the sequencer holds both paths of an output
   for four cycles on every manual change. The self-test keeps its one cycle, because there
   the sense switch's pfet conducts from the rail at once (at most 1.4 % at ss).

Tester and reset in the glitch deck
   Scratch selftest runs: with the tester changing its forced level 0.15 us after an output
   left the pad, that output's pad switch had not yet opened and the step moved the other
   sources by 4.1 % at tt and 6.6 % at ff. Releasing the pad 1.3 us after TEST_EN fell and
   forcing the next level 0.2 us later moved them by 5.0 % at tt, 3.1 % at ss and 6.8 % at
   ff once test_mux was drawn (selftest deck on the drawn test path), because the pad,
   left at the source's lane voltage, stepped to the sink's in 0.2 ns and coupled into every
   output through the off pad switches and their wiring. The tester in the fixture now
   settles its forced level with a time constant of 0.2 us, and the deck keeps it forcing
   from the first pad request to the last, moving the level only while no output is on the
   pad. An asynchronous reset that strikes
   while an output sits on its sense node moves every switch of that output at once, and
   the other sources moved by 2.04 % at ff in a scratch run (1.68 % at tt, 1.02 % at ss), so
   the deck lowers TEST_EN a microsecond before each reset. The datasheet states the reset
   case.

Selftest deck and CI time
   The first CI run of this release (``.ci/run`` on a clean clone of commit c5fba5c) passed
   in 1697 s, near the 30 minutes that CI aims at: the selftest deck took 633 to 787 s a
   corner on the drawn test path and started only after about 9.5 minutes, because the
   runs start in the order of the rows. The deck's four window runs (each window above and
   below, one polarity at a time) became two, each with one window above and the other
   below, which still makes each of the four comparators trip once and gives the words 0
   and 0. The deck simulates 78 us in place of 106 us, and the glitch figure covers the
   first three self-tests.

The selected lane's own recovery
   The glitch figure leaves out the selected output from 5 ns before its first gate moves
   until its own lane has taken its current back. With 0.3 us allowed after its gates
   returned, the last source of the self-test still read 11 % low at that moment in a
   scratch run at tt, because its lane switch now turns on slowly. The figure allows 1 us.

Reference check
   REF_OK comes from ref_check, which copies the core current with a pfet_01v8_lvt of 2 um
   by 2 um on PG (about 0.42 uA at 20 uA) and compares it, through an nmos mirror, with two
   currents from a reference of its own: a self-biased current of about 0.6 uA on a
   res_high_po_0p35 resistor of about 90 kOhm, with a weak pull-up that starts it. The
   reference rises with temperature as the core does, so the thresholds follow the corner.
   A NOR with EN and two inverters give REF_OK. Every logic gate is 0.5 um long.

   The first sizing put the lower threshold near 5.5 uA of core current at tt, because the
   narrow copy carries more than its width ratio, and with R_REF open REF_OK did not stay
   low (it fell 19.9 us after EN). A five-unit reference mirror now sets the lower source at
   two units and the upper at seven. The EN-low current of the detector was 0.146 uA at ff
   with 0.15 um logic, and 3.2 nA with 0.5 um. The first planted fault, the upper source ten
   times too large, was still caught by the short case at every corner, because the short's
   margin is more than ten times, so the fault moved to the lower source.

Open R_REF seen through a coarse time step
   With R_REF open the core does not wander slowly, as the 20 ns maximum step of the first
   REF_OK deck showed, but oscillates with a period of about 0.46 us (scratch runs at 1, 2,
   4 and 10 ns steps agree). The copy then peaks at 0.42 uA for about 50 ns against the
   lower trip at 0.236 uA, and over a 400 us open run at tt at a 2 ns step the "under" node
   fell from 1.78 V to 1.10 V, where the deck had shown 1.56 V. A MOS capacitor on "under"
   (MUC, about 170 fF) holds it at 1.71 V or more over the same run, and at 1.56 V (ss) and
   1.89 V (ff) over 60 us. The REF_OK deck now steps at 5 ns at most. The detector also parks
   "under" high and its copy node low while EN is low (MUD, MCD), so REF_OK starts on the
   fault side; before, it rose for 0.28 us after EN with R_REF open or shorted. Parking
   "under" through MUD first raised the EN-low current at ff from 3.2 to 6.5 nA, because MUN
   mirrored what MCP leaks at 100 C, and MCD brought it back to 3.35 nA.

Threshold sweep too short for the planted fault
   With the lower source halved, the REF_OK deck's threshold sweep, which stopped at
   10 kOhm, found no lower edge, and the failed measure voided the run instead of failing
   the row. The sweep runs to 40 kOhm.

Drawing ref_check
   The first layout had 12 DRC errors: guard rings of devices with different finger counts
   placed against each other have their side contacts out of step, so each ring now stands
   1 um from the next, and a device given its total width to the generator, which takes the
   width of one finger. Drawn, the detector carries 43 fF of wiring on "under" and 33 fF on
   its copy node, which slows REF_OK: with the drawn block in the macro the open case falls
   within 0.90 to 1.12 us in operation and REF_OK rises within 2.17 us of EN at ff, against
   5 us (scratch runs of the REF_OK deck).

Vectors lost between operating points
   model bench, tt: the bisection for REF_OK's edges in model/outputs.sp stopped with 'RHS
   "middle" invalid'. Each ``op`` makes a new plot, and vectors made after the first one
   are not seen from the next. The bisection's vectors are made before the first ``op``,
   in the constant plot, as the deck's other loop vectors are.

A comparison read as a redirect
   Scratch selftest deck: ``let sel = (v(a) > half) + ...`` wrote files named ``half)``,
   because ngspice takes ``>`` in a command line as an output redirect. The deck uses
   ``gt`` and ``lt``.

Comparator configurations
   The first comparator decks printed offset_mv once for each threshold, and a row with
   samples needs one value a sample, so each run was refused. The high threshold's offset
   is printed as offset_high_mv, and the row judges the low one. With a lone maximum the
   row ignored the negative end of a signed offset (-11.15 mV in a schematic run), so the
   row has a minimum of -15 mV as well. A first comparator_n script filed its drain straps
   under device names rather than nets, which broke a metal2 track (4 errors in Magic's
   DRC); both blocks are clean now.

Test pad beside the sense buses
   test_mux's extraction. The metal2 bus of TEST_PAD ran 0.4 um from each sense bus over
   245 um and coupled 19.49 fF into SENSE_SNK and 20.01 fF into SENSE_SRC. A VSS track on
   metal2 now runs between them, tied to the row's ring at both ends, and the coupling is
   2.15 fF and 2.67 fF, most of it where the switches' risers cross the buses. The sink output
   node grew by 0.12 fF with the longer risers.

Manual walk in a deck of its own
   The manual requests of the test path left the selftest deck for benches/walk.sp, run by
   signoff/walk.toml beside the whole macro (row glitch_walk). With TEST_EN, TEST_SEL and
   TEST_ROUTE from the tester, sinks 0 and 3 go to their sense node, sinks 0 and 3 and sources
   0 and 3 to TEST_PAD, and sources 0 and 3 to their sense node, each for 1.5 us with 1.5 us
   between them. RST_N falls while source 3 sits on its sense node. The selftest deck keeps the
   two readings of the sense voltages and the four self-test runs, and both decks measure
   their glitch figure from the first reset release to the end of the run. The fault currents
   of the last self-test now flow only while output 1 of their polarity is on its sense node,
   so the outputs 1 and 5 hold their quiet value elsewhere in that run.

Tester forcing from another voltage
   walk deck, first version, at tt, ss and ff (extracted view). The worst move of an
   unselected output came at the moment the tester began to force TEST_PAD, 1.95 % at tt and
   2.94 % at ss, with the pad left at a sense voltage and the tester's drive stepping it to the
   sinks' lane voltage in 0.1 ns. A tester that starts forcing at the idle pad's own voltage
   and then moves its level over 0.2 us still gave 0.96 % at ss at that moment, because it
   began 1 us after the last sense request had ended and the pad-to-sense gate was still
   closed. The deck now reads the idle pad 2 us after the sense request ends, forces that
   level, and moves to the lane voltage 0.1 us later. The datasheet tells the tester to do the
   same.

Supply bounce at a reset during a selection
   walk deck at every crossing of process, supply and temperature (``bash benches/range.sh
   walk 2 signoff/walk.toml``, extracted view), before control_filter. The worst move of an
   unselected output came 1 ns after the reset edge at every crossing at 1.98 V:

   ============  =========  =========  =========  =========
   Process       1.62 V     1.62 V     1.98 V     1.98 V
                 0 C        100 C      0 C        100 C
   ============  =========  =========  =========  =========
   tt            1.147 %    0.855 %    1.974 %    1.397 %
   ss            0.832 %    0.682 %    1.590 %    1.150 %
   ff            1.451 %    1.044 %    2.327 %    1.607 %
   ============  =========  =========  =========  =========

   The reset opens the output's sense and pad-to-sense gates and closes its lane gate on one
   edge, so three control lines switch at once through the sequencer's output cells (the
   kit's buf_2 in the cosimulation). Their charge came from VDD in about 0.2 ns through the
   bench's 1 Ohm supply resistance, and the dip reached every source's lane through the
   output nodes' capacitance to VDD as a spike of 0.2 ns: 2.33 % at ff, 1.98 V, 0 C, where a
   clock edge of the tester's drive gives 0.15 %.
   A scratch run with the bench's supply resistance at 0.01 Ohm gave 0.41 % there. The reset
   cannot take the gates back in the order of a manual change, because with the clock stopped
   in reset every gate register must still be known, so it must act at once. The fix,
   control_filter, puts a 9.9 kOhm res_high_po bar in series with each of the 26 controls
   between megmira_seq and test_mux. With the slow driver's input of about 85 fF it makes an
   edge of about 1 ns, and the charge comes from VDD over that time. A scratch run with an
   ideal 8 kOhm in each control gave 1.27 %, and the drawn control_filter 1.18 % at ff, 1.98 V,
   0 C (``signoff sim`` of the walk bench at that crossing). What is left is the output cells'
   own switching current, which no series resistor reaches: in the scratch run the supply
   current still rose by 0.45 mA for 0.3 ns at the reset edge.

Digital outputs into a pad from VDD
   selftest deck at every crossing, first pass (``bash benches/range.sh selftest 2``,
   extracted view, control_filter drawn). With BIST_DONE, BIST_SO and REF_OK each loaded by a
   pad of 2 pF and a tester pin of 5 pF behind 50 Ohm straight at the macro's pin, the worst
   move of an unselected output came on the edges of BIST_SO while the word was shifted and
   repeated: 1.54 % at tt, 1.98 V, 0 C, where the walk deck, with BIST_SO still, gave
   0.94 %. The kit buffer that stands for the sequencer's output cell drew each edge's charge
   of the pad, about 14 pC, from VDD through the bench's 1 Ohm supply resistance. No output
   of the macro is meant to drive a pad: the sequencer's output cells allow about 0.1 pF. The
   fixture now puts a pad driver of the chip (a kit buf_2 on a supply of its own) between
   each of the three pins and its pad and tester pin, and the datasheet gives each output's
   drive straight into a pad for a user who leaves the driver out.

Window devices sized for mismatch
   The lower threshold had been sized without mismatch: 20 seeded samples of the ref_check
   bench at ff (extracted) gave 14.6 to 19.2 uA against its 17 uA bound. The window devices
   were first given four times their gate area with every ratio kept (MCP four fingers of
   2 um by 2 um, MCN, MUN and MWN 4 um by 4 um, MUP eight units of MPB, MWP 28). The
   thresholds did not move (10.8 and 49.8 uA at tt, 16.4 and 74.3 uA at ff), and over 50
   samples at ff (ref_check bench, schematic) the lower threshold still spread from 14.8 to
   18.7 uA with a sigma of 0.76 uA, 10 samples above 17 uA. Halving the sigma was not
   enough, because the lower threshold sits too close to its bound at ff. The detector's
   reference runs on an on-chip poly resistor, which is low at ff, while the core runs on
   the off-chip R_REF, so the lower threshold lies at 0.68 of the core current at ff
   against 0.54 at tt. MCP now has five fingers (10 um by 2 um) and MWP 34 units, so the
   lower threshold falls by about a fifth and the upper one stays within 3 % of where it
   was. MUC, the capacitor on "under", grew with the currents it sees (20 um by 4 um). In
   ``signoff run signoff/ref_check.toml`` (extracted) the lower threshold lies at 8.8 uA
   (tt), 7.3 uA (ss) and 12.8 uA (ff), and over 50 samples from 7.98 to 10.13 uA at tt and
   from 11.78 to 14.33 uA at ff.

EN-low current of the larger copy
   REF_OK bench, ff, schematic: with MCP five times wider, ref_check drew 14.6 nA with EN
   low, against 10 nA. MCP is a low-threshold device at its core's L, and with PG at VDD
   it leaks into the parked copy node at about 1.4 nA per um at 100 C. A switch (MCS, 1 um
   by 0.5 um) now opens MCP's drain while EN is low, and the current falls to 0.43 nA at ff.

Copy switch limited at ss
   A first MCS was an nmos driven from EN, so that the copy would arrive before "within" is
   released. Its gate drive is VDD less the copy node's voltage, about 0.8 V with R_REF
   shorted, and at ss (1.62 V, 0 C) it limited the copy below the upper threshold: in the
   REF_OK bench (extracted) REF_OK stayed high after a short in operation (fault_us 99),
   and the threshold sweep found no upper edge above 1.2 kOhm. MCS is a pmos driven from
   the inverted enable, whose source follows MCP's drain up towards VDD, and the short
   then takes REF_OK low within 0.09 us at ss.

REF_OK pulse after EN with R_REF shorted
   With R_REF shorted from the start, REF_OK now rises for a moment after EN before it falls:
   the REF_OK bench (extracted) gives short_enable_us 0.39 (tt), 0.60 (ss) and 0.31 (ff),
   where it gave 0 before the window was enlarged. The start-up kick pulls pref down to
   0.37 V, and pref takes about 0.4 us to come back to 0.74 V because it now carries 52
   fingers of gate. Meanwhile MWP is overdriven and holds "within" high although the copy
   is far above the upper threshold, and "under" falls first. A weaker kick (MSK 4 um long
   in place of 1 um) was tried at tt and made it worse (REF_OK high from 5.4 to 5.75 us
   after EN at 5 us), because the reference then started later and pref still fell to
   0.44 V, so MSK keeps its length. The pulse ends within the 5 us that ref_ok_fault
   allows, and the datasheet gives REF_OK as valid from 5 us after EN.

Drawing the interleaved window
   layout/ref_check.tcl draws the reference mirror and the threshold sources as fingers of
   1 um by 4 um on three diffusions in one n-well row, each with its own ring and a dummy at
   each end of the row. MPA and MPB alternate on the middle diffusion (nref, pref, nref, ...
   on the drain columns); the outer two carry MUP and MWP as mirror images of each other,
   so every device has its centroid on MPB's within half a finger. The odd finger counts
   (MPA and MPB 5, MWP 17 a side) take the drain columns at the diffusions' ends. MRB is
   split into two halves of two fingers on both sides of MRA, and MCP's drain switch sits
   beside MCP. The row is 240 um long, so the block grew from 9012 to 19431 um2; DRC is
   clean and LVS matches (``signoff run signoff/ref_check.toml``).

Planted fault on the lower threshold
   The planted fault, MUP with four of its eight fingers in sheet and layout, now fails
   ref_check's own lower-threshold row, the shortest bench that shows it, rather than the
   REF_OK deck of the whole macro. In the configuration's run the row reads 3.4 uA at ss,
   below its 5 uA floor.

Open R_REF held for 200 us
   signoff/ref_ok_open.toml runs the core and the detector on their extracted layouts with
   R_REF open (1 GOhm) from the start, EN rising at 3 us and the run held to 203 us at a
   5 ns step. REF_OK stays within a few microvolts of VSS from 5 us after EN to the end at
   tt, ss and ff (at most 1.0e-6 of VDD), and the detector's lower decision ("under")
   stays at 1.69 V (tt), 1.56 V (ss) and 1.86 V (ff) or more. ``signoff run
   signoff/ref_ok_open.toml -j 2`` ended SIGNOFF PASS in 127 s, about a minute a corner on
   one thread. The crossings below show that this holds at the three sign-off corners only.

Open R_REF at 1.98 V and 0 C
   The REF_OK bench was run once at every crossing of process (tt, ss, ff) with both supply
   ends and both temperature ends (``bash benches/range.sh ref_ok 3``, extracted, table
   below). At 1.98 V and 0 C, for every process, REF_OK rises with R_REF open and stays
   high (from EN and in operation). The open core oscillates there between about 3 and 31
   uA with a mean of 9.4 to 10 uA (P feed, a scratch copy of the REF_OK deck at tt, 1.98 V,
   0 C), while the lower threshold is at its lowest when cold (6.3 to 7.6 uA). The same
   scratch run with the block as it was before this change (lower threshold 10.8 uA at tt,
   27 C) kept REF_OK low for the 25 us of the deck, but "under" fell from 1.86 V to 1.39 V
   over 19 us and still falling, so that block would fail the 200 us hold at this
   crossing as well. Sizing cannot close the case: the lower threshold rises by a factor
   of 1.6 from 0 C to 100 C (7.6 to 12.1 uA at ff, 1.98 V), and its 17 uA bound at ff and
   100 C, less three sigma of mismatch, leaves at most about 9.6 uA at 0 C, inside the open
   core's mean. A fix needs a decision that does not rest on the mean core current, and the
   entries below give the one that was made.

The 12 crossings of the REF_OK bench before that fix (extracted; figures as the deck printed them, with
"never low" for a fault_us of 99; good is 1 when REF_OK stayed high at 2.76 and 3.06 kOhm;
rise is the later of those two from EN; the window is the threshold sweep's):

================  ==========  ==========  ==========  ==========  =====  =========  ==========  ================  ================
Crossing          Open, EN    Short, EN   Open, run   Short, run  Good   Rise       EN low      R_REF window      Core current
                  (us)        (us)        (us)        (us)               (us)       (nA)        (kOhm)            (uA)
================  ==========  ==========  ==========  ==========  =====  =========  ==========  ================  ================
tt 1v62 0c        0.00        0.52        0.99        0.08        1      1.60       0.09        1.575 to 6.925    6.74 to 41.3    
tt 1v62 100c      0.00        0.51        0.70        0.08        1      1.60       0.36        1.425 to 5.625    10.72 to 63.6   
tt 1v98 0c        never low   0.31        never low   0.07        1      1.53       0.14        1.525 to 6.875    6.82 to 43.2    
tt 1v98 100c      0.00        0.34        1.44        0.07        1      1.63       0.42        1.425 to 5.575    10.85 to 63.6   
ss 1v62 0c        0.00        0.60        1.10        0.09        1      1.65       0.09        1.675 to 7.375    6.28 to 38.1    
ss 1v62 100c      0.00        0.58        0.77        0.09        1      1.62       0.30        1.525 to 6.025    9.91 to 57.6    
ss 1v98 0c        never low   0.34        never low   0.07        1      1.54       0.14        1.675 to 7.375    6.30 to 38.1    
ss 1v98 100c      0.00        0.38        1.50        0.08        1      1.60       0.36        1.525 to 5.975    10.03 to 57.6   
ff 1v62 0c        0.00        0.47        0.86        0.08        1      1.61       0.09        1.375 to 6.275    7.54 to 49.8    
ff 1v62 100c      0.00        0.46        0.62        0.08        1      1.65       0.45        1.325 to 5.125    11.97 to 71.4   
ff 1v98 0c        never low   0.28        never low   0.07        1      1.58       0.14        1.375 to 6.225    7.63 to 49.9    
ff 1v98 100c      0.00        0.31        1.19        0.07        1      1.74       0.52        1.325 to 5.075    12.13 to 71.5   
================  ==========  ==========  ==========  ==========  =====  =========  ==========  ================  ================

Every other row of the deck is met at every crossing. With R_REF shorted from EN on, REF_OK
pulses high for 0.28 to 0.60 us before it falls (see the entry above). The runs at tt with
1.62 V and the one at 1.98 V and 0 C were stopped by a signal in the first pass of the
script and run again alone with the same command line that the script uses.

Lower decision held on the dips of the copy
   With R_REF open the core does not stop but oscillates, and at 1.98 V and 0 C its mean
   (9.4 to 10 uA) lies inside the window, so a lower decision that averages the copy, as
   the MOS capacitor on "under" did, cannot catch it. The copy does fall far below the
   lower threshold in every period, though: in a scratch copy of the open deck (tt, 1.98 V,
   0 C, 20 us, extracted) the core current spends about 60 ns of each 155 ns period between
   2.3 and 4 uA, against a lower threshold of 6.9 uA there, and peaks at 31 uA for about
   30 ns. The lower decision is therefore held as a minimum. The comparison of MUN against
   MUP now ends on a small node ("dip"), which rises within tens of nanoseconds whenever the
   copy is below the lower threshold. While "dip" is high MHN pulls a held node ("clear")
   down with several microamperes, and only MHP, one unit of MPB, charges it back through
   MHC (a MOS capacitor of about 0.13 pF) with a few tenths of a microampere. An inverter
   (MLP, MLN) turns "clear" into "under", which enters the NOR as before. REF_OK therefore
   rises only when the copy has stayed above the lower threshold for about 1.2 us, several
   periods of the open core. MUC, the MOS
   capacitor that averaged "under", is gone, and MUD parks "dip" high while EN is low, so
   "clear" starts empty and REF_OK starts on the fault side. The DC thresholds do not move,
   because the comparison itself is unchanged.

Cascode on the lower source
   MUP's drains spread along the 240 um matched row and carry about 78 fF of wiring, and
   with MUC taken off alone "under" still rose only to 0.34 V in a dip (scratch open deck,
   tt, 1.98 V, 0 C, the previous extracted block with MUC removed), too little to switch
   anything. MUK, a pmos cascode with its gate on nref, now holds those drains ("lower")
   still and hands the difference current to "dip", which swings from 0.05 V to 0.77 V in
   each period in the same scratch run on the drawn block. A first MUK of pfet_01v8 left
   MUP too little headroom when cold at 1.62 V. In the REF_OK bench at tt, 1.62 V, 0 C
   (extracted) the lower threshold fell from 6.74 to 4.05 uA of core current, and
   ref_check's own bench at 1.62 V and 0 C gave 4.78 uA (tt), 3.78 uA (ss) and 5.93 uA (ff),
   under the 5 uA floor at ss. MUK is a pfet_01v8_lvt, and the same bench gives 7.68 uA
   (tt), 7.23 uA (ss) and 8.48 uA (ff), where a cascode gate on VSS, with the most headroom,
   gives 7.28 uA at ss.

Drawing the hold
   MUK, MHP, MHC and MLP are placed in the pmos logic row and MHN and MLN in the nmos logic
   row next to the copies, where MUC was. The three new nets that cross channels ("lower",
   "dip" and "clear") have buses of their own, so the substrate ring moved 2.7 um to the
   left, and the channels between the rows gained eight tracks, so the rows above the nmos
   logic row moved up by 1.6 to 8.0 um. The block grew from 19431 to 21735 um2. DRC is
   clean and LVS matches (``signoff run signoff/ref_check.toml``). The planted fault, MUP
   with four of its eight fingers, was regenerated for the new lines of the sheet and the
   layout script.

Figures of the held lower decision
   Open deck in a scratch copy at 1.98 V and 0 C (20 us, extracted): "dip" swings up to
   0.77 V (tt), 0.78 V (ss) and 0.89 V (ff) in each period, "clear" stays at or below 0.10 V
   (tt), 0.15 V (ss) and 0.08 V (ff), and REF_OK stays at VSS. ref_check alone in a scratch
   copy of its bench (extracted), with the core current stepped from 20 uA to 3 uA for 1 us:
   REF_OK falls 160 ns (tt) and 218 ns (ss) after the step and rises again 1.22 us (tt) and
   1.32 us (ss) after the current returns. A lone dip of 100 ns to 3 uA does not lower
   REF_OK: "dip" is high for about 40 ns of it, because PG and the copy node follow with a
   lag, and "clear" falls only from 1.80 to 1.22 V at tt, where MHC is small because its
   gate is near VDD. The open core's dips repeat every period, so they add up. An MHN of
   nfet_01v8_lvt (1 um by 0.5 um) took "clear" to 0.80 V on the same lone dip in a scratch
   run, and is a way to more margin that has not been carried through.

   ``signoff run signoff/ref_check.toml -j 3`` ended SIGNOFF PASS (extracted, DRC and LVS
   clean, 42 devices and 5 ports matched). The lower threshold lies at 8.83 uA (tt),
   7.23 uA (ss) and 13.03 uA (ff), against 8.8, 7.3 and 12.8 uA before, and the upper one at
   50.2, 40.5 and 73.4 uA as before. Over 50 samples the lower threshold spans 7.68 to
   9.68 uA at tt (mean 8.75, sigma 0.50) and 11.58 to 13.98 uA at ff (mean 12.90, sigma
   0.62), and the upper one 43.6 to 56.7 uA at tt and 65.8 to 80.8 uA at ff. The planted
   fault is caught at threshold_low with 3.33 uA at ss.

   ``signoff run signoff/ref_ok_open.toml -j 3`` ended SIGNOFF PASS in 67 s. REF_OK stays
   within 1.8e-5 of VDD (tt 1.77e-5, ss 8.2e-6, ff 1.72e-5) from 5 us after EN to 203 us,
   and "under" stays at 1.80 V (tt), 1.62 V (ss) and 1.98 V (ff) or more, that is at VDD.

   REF_OK bench at the sign-off corners (``signoff sim signoff/megmira.toml ref_ok``,
   extracted): ref_ok_fault 0.39 us (tt), 0.60 us (ss) and 0.19 us (ff), the open case in
   operation 0.22, 0.28 and 0.19 us, ref_ok_good 1 at every corner with REF_OK high 1.78,
   1.91 and 1.76 us after EN, and ref_ok_disabled 0.12 nA, 0.09 nA and 0.53 nA. The R_REF
   window is 1.475 to 6.375 kOhm (tt), 1.675 to 7.425 kOhm (ss) and 1.325 to 4.975 kOhm (ff),
   or 7.89 to 49.2 uA, 6.23 to 38.1 uA and 12.42 to 71.5 uA of core current.

   Model bench at tt (``signoff sim signoff/megmira.toml model``): model_ref_ok 0,
   ref_ok_rise_error_us 0.095 and ref_ok_fall_error_us 0, every other row met but
   model_defaults, which found seven parameters that differ from the recorded defaults:
   I_REF_LOW 7.58 uA (default 9.51), I_REF_HIGH 45.6 uA (45.4), REF_OK_RISE_TAU 3.55 us
   (2.39), T_REF_OK_UNDER 0.22 us (1.22), T_REF_OK_OVER 77 ns (84), T_REF_OK_RETURN 0.16 us
   (0.22) and T_START 1.172 us (1.176). The defaults were regenerated from this fit
   (``python3 model/extract.py --defaults model/megmira_model_tt.params``). The model bench
   was not run again afterwards. The logic bench around the regenerated model passed
   (0 failures, 21 checks, no unknown output in or after reset).


The 12 crossings of the REF_OK bench with the held lower decision (``bash benches/range.sh
ref_ok 3``, extracted; figures as the deck printed them; good is 1 when REF_OK stayed high
at 2.76 and 3.06 kOhm; rise is the later of those two from EN; the window is the threshold
sweep's):

================  ==========  ==========  ==========  ==========  =====  =========  ==========  ================  ================
Crossing          Open, EN    Short, EN   Open, run   Short, run  Good   Rise       EN low      R_REF window      Core current
                  (us)        (us)        (us)        (us)               (us)       (nA)        (kOhm)            (uA)
================  ==========  ==========  ==========  ==========  =====  =========  ==========  ================  ================
tt 1v62 0c        0.00        0.53        0.25        0.08        1      1.77       0.09        1.575 to 6.975    6.69 to 41.3
tt 1v62 100c      0.00        0.52        0.21        0.09        1      1.68       0.37        1.425 to 5.575    10.83 to 63.6
tt 1v98 0c        0.00        0.31        1.04        0.07        1      1.88       0.14        1.525 to 6.825    6.88 to 43.2
tt 1v98 100c      0.00        0.00        0.20        0.07        1      1.79       0.43        1.425 to 5.525    10.97 to 63.6
ss 1v62 0c        0.00        0.60        0.28        0.09        1      1.91       0.09        1.675 to 7.425    6.23 to 38.1
ss 1v62 100c      0.00        0.58        0.23        0.09        1      1.77       0.34        1.525 to 6.025    9.91 to 57.6
ss 1v98 0c        0.00        0.34        1.82        0.07        1      2.01       0.14        1.675 to 7.325    6.35 to 38.1
ss 1v98 100c      0.00        0.00        0.22        0.08        1      1.88       0.40        1.525 to 5.925    10.12 to 57.6
ff 1v62 0c        0.00        0.47        0.21        0.08        1      1.65       0.10        1.375 to 6.275    7.54 to 49.8
ff 1v62 100c      0.00        0.46        0.20        0.08        1      1.62       0.47        1.325 to 5.075    12.11 to 71.4
ff 1v98 0c        0.00        0.00        0.35        0.07        1      1.75       0.15        1.375 to 6.125    7.77 to 49.9
ff 1v98 100c      0.00        0.00        0.19        0.07        1      1.76       0.53        1.325 to 4.975    12.41 to 71.5
================  ==========  ==========  ==========  ==========  =====  =========  ==========  ================  ================

Every row of the deck is met at every crossing. The open case in operation now falls
within 0.19 to 1.82 us, against 0.62 to 1.50 us and "never low" before, and with R_REF
shorted from EN on the short pulse of REF_OK is gone at 1.98 V and 100 C and at ff, 1.98 V,
0 C, and lasts at most 0.60 us elsewhere.

Threshold sweep step
   ref_check bench, 50 samples at tt (extracted, ref_check with the averaging capacitor
   on "under", a scratch run with the sweep's step changed to shorten the bench). With a
   step of 0.1 uA in place of 0.05 uA the lower threshold of the samples spread from 8.45 to
   13.45 uA against 7.98 to 10.13 uA, on values that fell on the sweep's points, where a
   finer step should only move each threshold by a fraction of a step. The cause was not
   looked into, and the bench keeps its step of 0.05 uA.

Stability benches
-----------------

Loops that could not be opened from outside
   The first stability decks drew a copy of the core and of both Wilson masters, because
   every node of each loop was inside its cell, and such copies drift from the schematic.
   bias_core now brings its PMOS gate line out twice (PG, the diode side, and PG1, the gates
   that copy it) and mirror_n and mirror_p bring out the gate of Q1 (NB1, PB1). The top level
   joins each pair, and the stability bench opens the loops there on the real cells.

Bench measurements
------------------

Each measurement that a bench makes on its waveforms is an ngspice script in
``benches/measure``, sourced by the bench after its transient and by the cases in
``tests/cases/measure``, which feed it signals with a known answer. tests/run runs every case.

Pass count with no list of expected words
   pass_count case, written for the selftest bench's decoding. With the list of expected
   words missing, ngspice only warned, every comparison came out false, and the nominal
   word still counted 8 pass bits. The script now compares the lengths of the two lists
   first, which stops ngspice with an error when the list is missing and gives 0 pass bits
   when it is one run short.

Start-up time with no band crossing
   startup bench, every corner. The measure of the last crossing of the 1 % band failed
   whenever the outputs were already inside it, and the bench listed it as allowed to fail.
   An output that left the band just before the end of the window also gave the time it
   left rather than a failure. The script now takes the largest error over the window first
   and looks for a crossing only when there is one, and it requires the error to stay inside
   the band over the last 100 ns. No measure of the bench is allowed to fail any more.

Self-test runs rerun from the start
   selftest bench, tt: every word after the second was 240 and pass_bits was 0. Sourcing
   the decoding script between two ``resume`` commands ended the paused transient, so each
   later ``resume`` started a whole new run. The bench now simulates all six runs first and
   decodes the six words afterwards, which gives 255, 240, 240, 15, 15 and 221 again.

Real-number model
-----------------

model/megmira_model.sv gives each output current as the core current times that
output's gain, times a low-supply factor and an R_REF factor:

.. math::

   I_k = G_k \, I_{core} \left(1 + s\,\Delta V + a\,\Delta T + b\,\Delta T^2 + c\,\Delta V \Delta T\right)
         \, L_p(V_{DD}) \, F_p(R_{REF})

with :math:`\Delta V = \max(V_{DD}, 1.62) - 1.8` V and :math:`\Delta T = T - 27` C. Below
1.62 V each polarity p loses current as
:math:`L_p = 1 - k_p \left(e^{(1.62 - V_{DD})/v_p} - 1\right)`, down to VDD_DROP, the
supply where the first output of the transistor sweep has left 1 % of its 1.62 V value. Below
VDD_DROP the outputs are zero. Over the specified R_REF range
:math:`F_p = (2.91\,\mathrm{k\Omega} / R_{REF})^{e}`, held between the ratios that the
transistors give with R_REF open (1 GOhm) and shorted (1 Ohm). Every output is zero until T_START has passed from the moment EN is high and VDD is at or
above VDD_DROP, and falls to zero at once when either condition is lost. A supply that returns
from below VDD_DROP therefore restarts the delay, as EN does. An output sends its current
through whichever of its lane, pad and sense gates conduct, shared equally when more than one
does. The source sense node is the sum of the routed source currents times R_SENSE_SRC, the
sink sense node is VDD less the routed sink currents times R_SENSE_SNK, each resistor with its
own quadratic temperature coefficient, and with both pad gates closed the two nodes become one
node between the two resistors. The comparators are ideal and do not depend on their tail bias.

REF_OK is low at time zero and whenever EN is low or VDD is below VDD_DROP. Once both are good,
REF_OK rises after

.. math::

   t_{rise} = \tau \, \ln \frac{I}{I - I_{REF\_LOW}}

where :math:`I = I_{core}(\ldots) F_{sink}(R_{REF})` is the core current at enable and
:math:`\tau` is REF_OK_RISE_TAU, provided that I lies between I_REF_LOW and I_REF_HIGH. The
detector's copy of the core current charges towards its lower threshold after enable, so REF_OK
rises later as the current nears that threshold (1.41 us at 2.76 kOhm and 1.69 us at 3.06 kOhm
at tt on transistors). While the macro is enabled, the core current must stay below I_REF_LOW
for T_REF_OK_UNDER or above I_REF_HIGH for T_REF_OK_OVER before REF_OK falls, and back inside
the window for T_REF_OK_RETURN before it rises again, so a shorter excursion never shows. While
the macro is disabled the window is followed at once.

An unknown EN while VDD is at or above VDD_DROP, an unknown gate control while EN is high and
VDD is at or above VDD_DROP, or a supply, temperature or R_REF that is not a number stops the
simulation with an error. An SoC that holds megmira_seq in reset while the supply is down
therefore runs without error, and the model's own checks include that power-up with the
sequencer (tests/cases/model/model_power_up.sv). A supply or temperature outside the specified
range gives one warning each time it leaves the range.

The model bench (``python3 model/extract.py``, bench model) takes every parameter from block
simulations at the corner it runs in, then runs the model in Icarus and the whole macro on
transistors (the main deck, as it is) at the corner's supply and temperature.

================================  ===========================================================
Parameter                         Source
================================  ===========================================================
I_CORE, SUPPLY_COEF, TEMP_COEF,   bias_core with the RREF board and its feeds held at the
TEMP_COEF2, SUPPLY_TEMP_COEF      mirrors' input voltages: the current in R_REF on a grid of
                                  1.62 to 1.98 V by 0.09 V and 0, 27, 50, 75 and 100 C, fitted
                                  by least squares (model/core.sp)
GAIN0 to GAIN7                    feed current over the core current at the corner, times each
                                  output's lane current over its feed in mirror_n and mirror_p
                                  fed at the core's own feed currents (model/mirrors.sp)
VDD_DROP, SNK_DROP_COEF,          the analog macro into the lane loads, one operating point
SNK_DROP_SLOPE, SRC_DROP_COEF,    every 10 mV from 1.62 V down at the corner's temperature,
SRC_DROP_SLOPE                    until an output has lost 3 % (model/outputs.sp)
RREF_EXP, RREF_OPEN_SNK and       the same deck at the corner's supply with R_REF at 2.76,
_SRC, RREF_SHORT_SNK and _SRC     2.835, 2.91, 2.985 and 3.06 kOhm, 1 GOhm and 1 Ohm
I_REF_LOW, I_REF_HIGH             the model's core current at the R_REF where the same deck's
                                  REF_OK falls on either side, found by bisection
R_SENSE_SRC, R_SENSE_SNK and      sense_res at 20 uA over the same five temperatures
their coefficients                (model/sense.sp)
T_START                           bias_core, both mirrors and both decaps into the lane loads,
                                  the settle time after a 5 us EN pulse at a steady supply,
                                  measured by the startup bench's settle script
                                  (model/startup.sp)
REF_OK_RISE_TAU, T_REF_OK_OVER,   bias_core and ref_check with the REF_OK bench's feed loads,
T_REF_OK_RETURN, T_REF_OK_UNDER   one transient at 2.91 kOhm: EN at 5 us after the supply,
                                  R_REF shorted at 10 us, released at 15 us and opened at 20 us,
                                  each step given the 5 us that the specification allows
                                  REF_OK. REF_OK_RISE_TAU is the rise after EN over
                                  :math:`\ln(I / (I - I_{REF\_LOW}))` at the fitted core
                                  current (model/ref_ok.sp)
================================  ===========================================================

The bench writes the fitted parameters to megmira_model.params in its run folder. The model's
defaults are the tt fit. model/megmira_model_tt.params is that file from a run of the model
bench at tt, and model/megmira_model_defaults.svh, which megmira_model.sv includes, is
generated from it by ``python3 model/extract.py --defaults model/megmira_model_tt.params``.
tests/run fails when the generated file differs from that command's output or when the model's
compiled defaults differ from the recorded fit, and at tt the model bench prints
``defaults_mismatches``, the parameters of its own fit that differ from the recorded one by
more than one part in a million. After a change of any block that the bench simulates, the tt
fit is recorded again from a run of ``signoff sim signoff/megmira.toml model --corner tt``.

The bench prints the model's core current (``core_current_ua``), the fitted parameters, both
sets of currents and ``iout_error_pct`` for each output, and the model against the transistors
at 1.60 V, at VDD_DROP and with R_REF open and shorted, each output, the R_REF at which REF_OK
falls on either side with the core currents that the model takes there, and REF_OK's delays.
For those it runs the model in Icarus through the stimulus of model/ref_ok.sp and prints the
delays of both, with ``ref_ok_rise_error_us`` (after EN at 2.76, 2.91 and 3.06 kOhm, then
after R_REF returns from shorted) and ``ref_ok_fall_error_us`` (after R_REF is shorted, then
opened). The rises at 2.76 and 3.06 kOhm are not used by the fit, so they show how well the
logarithmic law predicts the transistors. The figures below come from ``signoff sim
signoff/megmira.toml model --corner X`` runs on commit b2e4cdf, with every leaf extracted. The
block decks use the same netlists.

=======================================  ===================  ===================  ===================
Figure                                   tt                   ss                   ff
=======================================  ===================  ===================  ===================
core_current_ua                          19.980               20.011               19.949
model error, sinks                       0.024 %              0.013 %              0.083 %
model error, sources                     0.028 %              0.016 %              0.022 %
core fit residual                        0.033 %              0.078 %              0.078 %
dropout supply VDD_DROP                  1.389 V              1.475 V              1.348 V
model error at 1.60 V                    0.054 to 0.056 %     0.009 %              0.13 to 0.19 %
model error at VDD_DROP                  0.058 to 0.087 %     0.004 to 0.023 %     0.13 to 0.22 %
R_REF exponent e                         1.244                1.232                1.269
model error, R_REF open or shorted       0.025 to 0.028 %     0.013 to 0.017 %     0.022 to 0.085 %
REF_OK falls above, below                5.28, 1.51 kOhm      6.20, 1.72 kOhm      4.12, 1.31 kOhm
I_REF_LOW, I_REF_HIGH                    9.51, 45.4 uA        7.35, 35.8 uA        15.3, 65.3 uA
REF_OK differs from the transistors      0 of 7 R_REF         0 of 7               0 of 7
T_START (startup_enable_us)              1.18 us              1.71 us              1.10 us
startup_supply_us                        0                    0                    0
sense resistors                          25.02 kOhm           28.03 kOhm           21.68 kOhm
REF_OK_RISE_TAU                          2.39 us              3.04 us              1.84 us
REF_OK after EN, transistors             1.41, 1.54, 1.69 us  1.42, 1.52, 1.63 us  1.64, 1.90, 2.22 us
REF_OK after EN, model                   1.41, 1.54, 1.69 us  1.40, 1.52, 1.65 us  1.70, 1.90, 2.14 us
REF_OK after R_REF shorted, returned     0.084, 0.218 us      0.090, 0.252 us      0.082, 0.197 us
REF_OK after R_REF opened                1.22 us              1.08 us              0.96 us
ref_ok_rise_error_us, worst              0.003 us             0.023 us             0.088 us
ref_ok_fall_error_us, worst              0                    0                    0
=======================================  ===================  ===================  ===================

The rise after EN is given at 2.76, 2.91 and 3.06 kOhm, in that order. I_REF_HIGH lies below
the core current at the upper edge in the REF_OK deck (47.0 uA at tt), because the model
reaches 1.51 kOhm through its power law fitted over 2.76 to 3.06 kOhm. It still switches at
the same R_REF, which is what the row model_ref_ok judges. The fall and
return delays and the rise at 2.91 kOhm are fitted on the same transient that they are compared
with, so their errors of zero (to 1 ns) show only that the model carries the fit through to its
output. The rise at both ends of the range is a prediction, and is worst at ff and 3.06 kOhm,
0.09 us early. The model bench took 84 s (tt), 87 s (ss) and 82 s (ff) in these runs, of
which the REF_OK deck took 9 to 11 s, against 71 s for the bench before it at tt on the same
machine. Its transient takes steps of at most 5 ns, as the REF_OK bench does, because with
20 ns the fall after R_REF opens came out 0.09 us early (1.13 against 1.22 us at tt, in a
scratch run of an earlier form of the deck with the mirrors as its loads).

The comparisons at 1.60 V, at VDD_DROP and with R_REF open and shorted use points of the same
sweeps that the fits take, so they show that the model carries each fit through to its
outputs, not that it predicts a point that it was not fitted on. With the ss parameters a
square wave between 1.615 and 1.665 V gives 18.645 and 18.651 uA, with no zero between. The
low-supply and R_REF fits are taken at the corner's own temperature only.

The core current is that of the corner's process at 1.8 V and 27 C, so it stays near 20 uA
while the outputs move to 18.7 uA at ss and 24.0 uA at ff with the corner's own supply and
temperature. At ff the sinks run 0.08 % (about 20 nA) below the model on transistors. In the
same whole-macro deck at ff of the earlier release, run once more with the sense node saved, before the sink pmos gates were lengthened, the sink sense resistor
carried 285 nA and TEST_PAD sat at 0.81 V, a current that can only reach the outputs through
the off sense, pad and pad-to-sense gates of test_mux. The gain decks drive the lane loads
straight from the mirrors, so the model leaves this leakage out.

With M2 of the core drawn with two units (the planted fault core_m2_half, now in the sheet
and the layout), the faults check of CI found the gm rows and the model's core current row
failing in the patched copy, and a scratch run of the model bench on that netlist gave a
core current of 9.25 uA, with every output within 0.15 % of the transistors.

Ready flag unknown with a supply set in its declaration
   Model checks: with the supply given an initial value in its declaration, the ready flag
   stayed unknown and every output at zero, with no message. The delayed continuous
   assignment never saw its input move, so its output kept the net's initial X. The
   start-up timers are now variables driven by watchers that also look at their input at
   time zero, and a wake counts only for the latest rising edge of its condition.

$isunknown on a concatenation
   Model checks, with the EN check removed: the model stopped at 2.02 us in a case with
   every gate control known, reporting an unknown gate control. Icarus 13 returned 1 from
   ``$isunknown`` on the concatenation of the five gate controls. Each signal now gets its
   own ``$isunknown``, and each check was removed once in a scratch copy to see its case
   fail.

Sweep vectors lost between operating points
   Model bench, tt: the supply sweep stopped with "RHS invalid" at every step. Each ``op``
   opens a new plot, so the reference currents saved in the first plot could not be read
   from the next. The vectors are now made before the first ``op``, where they live in the
   constant plot.

No settled state with R_REF open
   Model bench, tt: with R_REF open (1 GOhm) a transient of the whole macro never settles.
   In a scratch run of 400 us the outputs wandered between 4.4 and 6.1 uA, the main deck
   reads 6.66 to 6.69 uA at 19 to 20 us, and the operating point gives 3.83 uA. The model
   takes the operating point, the one value that does not depend on when it is read. The
   datasheet says that the outputs do not settle with R_REF open, and a tester must not
   read that case as a current.

Unknown start-up state in Icarus
   Scratch runs of the model: the delayed nets that hold the outputs at zero stayed unknown
   after time zero when their input did not move, so ``running`` was unknown until EN first
   rose. The model now counts only a 1 on those nets as ready.

Node names taken for control variables
   Model bench, tt: ``v(xls$k.l)`` in a ``foreach`` loop stopped ngspice with "k.l: no such
   variable", because ngspice reads the dot as part of the variable's name. The mirror deck
   names each lane node in full.

A normal power-up stopped the model
   Model checks, with megmira_seq around the model (the power-up case of
   tests/cases/model/model_power_up.sv run on the previous model): with VDD at 0 V, EN low and
   the sequencer's reset arriving 20 ns into the run, the model stopped at 1 ps with a fatal
   error on an unknown gate control, and REF_OK was unknown at time zero. The model judged every
   input from 1 ps on, whether or not the macro could act on it, and computed REF_OK only once
   the outputs ran. EN is now judged only while VDD is at or above VDD_DROP, the gate controls
   only while EN is high as well, and REF_OK is a plain variable that starts low.

Start-up counted from EN alone
   Model checks: with EN high throughout, a supply step gave the full 20 uA as soon as VDD
   passed VDD_DROP, and a 2 us dip to 1.3 V recovered in 1 ns (Megmira design review, finding
   45). The start-up checks of tests/cases/model/model_behaviour.sv, run on a copy of the model
   that counts from EN alone, gave 20.2 uA before the start-up delay and 18.8 uA below the
   dropout supply. The model had one timer for the supply, whose delay is fitted as 0, and one
   for EN. One timer
   now starts when EN and the supply are both good, with the delay fitted after EN at a steady
   supply, and restarts when either returns.

REF_OK's timing was not the transistors'
   Model bench, tt: REF_OK rose with the outputs, 1.18 us after EN, where the core and its
   detector take 1.54 us at 2.91 kOhm (1.90 us at ff), and fell 1 ns after R_REF opened, where
   they take 1.22 us. REF_OK now has its own delays, fitted at each corner from model/ref_ok.sp.
   A single rise delay fitted at 2.91 kOhm was, at ff, 0.26 us late at 2.76 kOhm and 0.32 us
   early at 3.06 kOhm, because the rise slows as the core current nears the lower threshold.
   The logarithmic law brings both within 0.09 us.

The model's defaults were not the typical fit
   Model bench, tt: I_REF_HIGH defaulted to 40 uA where the tt fit gives 45.39 uA, and the other
   defaults were rounded by hand. The defaults are now generated from the recorded tt fit, and
   both tests/run and the model bench at tt compare them with it.

A window watcher that missed a steady start
   Model checks: with supply, EN and R_REF set in their declarations, REF_OK stayed low. The
   watcher of the core current's window updated its state only when the window changed or
   while the macro was off, and when it first ran the macro was already on and the window
   unchanged from its initial value. It now takes the window once at time zero before it
   starts watching.

A case name cut short
   Model input checks: the case gates_x_at_enable ran to its end without the expected error,
   because its plusarg was read into 16 characters and lost its first letter, so the case fell
   through to the common set-up with known gate controls. The name now holds 24 characters.

A reserved word as an argument
   Model runner: Icarus refused a function argument named ``edge``, which is a keyword of the
   language. The argument is named ``moment``.

Cosimulation lost in a folder with capitals
   Model bench, every corner, in a clone under /tmp/ci.XRXU: the macro's own run read
   0.00014 uA at the sinks and 0.00057 uA at the sources, and row model gave 1.458e7 %.
   ngspice lowercases the file name of the sequencer's d_cosim, which the bench wrote as an
   absolute path, so Icarus found no image and the sequencer never ran, while ngspice still
   ended without an error. The bench now reaches the project through a lower-case link in
   each run folder and fails a run whose log says that an input file could not be opened.


CI time
-------

``.ci/run`` on a clean clone of commit 7413bf9 in a new temporary folder, with an empty HOME
and the locked limits beside it, took 1523 s (25.4 minutes), with every configuration SIGNOFF
PASS and the documents' results tables equal to its values. There the whole macro had every
core and every other configuration the lowest priority: megmira 1370 s, ref_check 1493 s,
walk 1238 s, ref_ok_open 925 s, bias_core 810 s (waiting for cores), comparator_n 96 s,
mirror_p 63 s, comparator_p 50 s, mirror_n 19 s, test_mux 16 s, decap_n 10 s, control_filter,
decap_p and sense_res 9 s each. The run before it is described below.

``make test`` on commit bd9a598 took 1931 s (32.2 minutes), with every configuration SIGNOFF
PASS. Three selftest runs of the range decks ran beside it at the lowest priority for part
of that time. The configurations that hold no locked row ran beside the whole macro at a
priority of 5 below it, and took a third of the machine from it while its benches were
busy: megmira took 1850 s against 1545 s in the previous release, although its faults now
take 145 s in place of 282 s.

==========================  ======  ===================================================
Configuration               Time    Notes
==========================  ======  ===================================================
megmira                     1850 s  benches about 1640 s, then the four fault entries
                                    side by side (145 s)
ref_check                   1906 s  100 mismatch samples of a 2980-point sweep and the
                                    fault, on three cores at the lower priority
walk                        1446 s  three corners at the lower priority
ref_ok_open                 320 s
bias_core                   390 s   with the fault core_m2_half, at the lowest priority
comparator_n                413 s   50 mismatch samples, at the lowest priority
comparator_p                379 s   50 mismatch samples, at the lowest priority
control_filter              62 s
decap_n                     39 s
decap_p                     34 s
mirror_n                    46 s    with the fault mirror_n_strap
mirror_p                    94 s    most of it Magic's full DRC
sense_res                   8 s
test_mux                    15 s
==========================  ======  ===================================================

Each whole-macro bench in that run, from the times of its run folders (simulation only,
the selftest deck starting 854 s into the macro's run):

==========================  ========================================================
Bench                       Time
==========================  ========================================================
selftest                    750 s (tt), 689 s (ss), 757 s (ff)
ripple                      728 s, 752 s, 707 s
startup                     116 to 270 s for each of the twelve cases
mismatch                    31 to 59 s for each of the 50 samples at tt
ref_ok                      138 s, 156 s, 138 s
main                        82 s, 100 s, 93 s
gm                          165 s, 156 s, 132 s
supply                      162 s, 170 s, 136 s
rout                        70 s (ss, 100 C)
power                       53 s (tt)
stability                   1 to 3 s a corner
==========================  ========================================================

The runs start in the order of the rows, so the selftest deck starts only once ripple,
mismatch and startup have been taken up, and sets the macro's length with the faults that
follow. For that run the Makefile ran every other configuration at the lowest priority, so
that they took a core only while the macro left one idle, which it did once its selftest
deck ran with little beside it. ref_check's sweep now ends at 100 uA in place of 150 uA, over
the same points up to there (it gave the same thresholds at tt, ss and ff), which takes a
third off its samples. Shortening the ripple deck's settling from 12 us to 6 us was tried at
tt and changed the source figures from 0.45 % to 0.42 % (the sources had not settled), so
the deck keeps its 12 us.

``.ci/run`` on a clean clone of commit b619bc5 failed after 2686 s on a machine on which
the macro's long benches ran 1.3 to 1.5 times as long as in the run above (ripple 975 to
1030 s a corner, selftest 993 to 1168 s). Every configuration but walk ended SIGNOFF PASS.
walk gave no glitch_walk value, because signoff's 30-minute time-out stopped each of its
three runs at 13.1 to 19.7 us of the deck's 34.5 us. The macro kept every core busy until
about 27 minutes into the run, and a process at the lowest priority gets about 1.5 % of a
core beside one at normal priority, so the walk's runs barely moved, although the tt run
takes 254 s alone (``signoff sim signoff/walk.toml walk --corner tt`` after the run). In the
same run ref_ok_open finished a minute before the time-out, and two of ref_check's
mismatch samples took 884 s and 1280 s, where the later ones took 20 to 35 s.

A second run (commit 7eed69f, the walk and the open reference at normal priority with
three runs each) failed on row model, from the cosimulation lost in a folder with capitals
(see Real-number model). walk passed in 1168 s and ref_ok_open in 193 s, but the run took
3904 s in all and put fourteen runs at normal priority on eight cores while the walk
lasted, so the macro's ripple took 25 minutes a corner and one selftest run 26.5 minutes.
A fixed Python loop took 2.5 s before the first run and 4.9 s after the second, so the
machine itself also slowed. The Makefile now runs the open reference and then the walk one run at a
time at the macro's priority, and ref_check and the other drawn blocks at a priority 10
below it, which leaves each of their short runs about a tenth of a core while the macro is
busy. The selftest deck alone at tt took 1693 s on the slowed machine (``signoff sim
signoff/megmira.toml selftest --corner tt``), near signoff's 30 minutes for a run, so the
ripple, selftest and walk benches allow a run 60 minutes. ``.ci/run`` on a clean clone of
commit f8760db, in a folder whose name has capitals and with an empty HOME, then passed in
4572 s (76.2 minutes) on that machine, with every configuration SIGNOFF PASS and the
results tables equal to the run. Its selftest runs took 1649 to 2007 s, ripple 1608 to
1675 s and the walk 938 to 1962 s a corner, so two selftest runs and one walk run would
have been stopped at 30 minutes.

Crossings run outside CI
------------------------

CI runs each bench at the corners its row names. These runs cross a corner with the other
end of the supply, or take the mismatch samples at a second corner, to see that no figure
rests on the corner's own supply. Each was one ``signoff sim signoff/megmira.toml BENCH``
run on the schematic view, before the mirrors were drawn; none of them gates CI.

=====================================================  =======================================
Run                                                    Figure
=====================================================  =======================================
``main --corner ff --at vdd=1.62``                     outputs 23.69 to 23.87 uA
``main --corner ss --at vdd=1.98``                     outputs 18.54 to 18.71 uA
``selftest --corner ff --at vdd=1.62``                 8 pass bits, 107 cycles
``selftest --corner ss --at vdd=1.98``                 8 pass bits, 107 cycles; words 255,
                                                       240, 240, 15, 15, 221 as at the
                                                       corners of the row
``mismatch --corner ss --samples 50``                  worst 1.70 % from the group mean
                                                       (limit 4 %); sigma 0.48 to 0.51 uA
                                                       on the sinks, 0.80 to 0.82 uA on
                                                       the sources
=====================================================  =======================================

Process, supply and temperature
   ``bash benches/range.sh BENCH`` runs one bench at every crossing of tt, ss and ff with
   1.62 V and 1.98 V and with 0 C and 100 C (benches/range_corners.inc, the passives at their
   process corner). The walk and selftest decks gave the figures below with control_filter
   drawn (extracted view); the figures before control_filter and the REF_OK deck's crossings
   are under Drawn test path and reference check, and the datasheet names the commits.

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

Passives against transistors
   ``make crossings`` runs main, gm, stability and selftest once each at two corners of
   benches/crossings.toml, each at 1.62 V and at 1.98 V: ss_passives_low (MOS ss, 0 C,
   resistors and capacitors low, RREF pad 1.5 pF) and ff_passives_high (MOS ff, 100 C,
   resistors and capacitors high, RREF pad 2.5 pF). The figures below come from one such
   run on the tree of commit ba82898, with mirror_n and mirror_p extracted and every other
   block as schematic. All 16 runs printed every figure, and every figure meets its row's
   limit. The row main_typical, which the specification sets at tt alone, is printed there
   too and misses by design (the currents are those of the ss and ff corners).

   ============================  ===============================  ===============================
   Figure                        ss_passives_low, 1.62 / 1.98 V   ff_passives_high, 1.62 / 1.98 V
   ============================  ===============================  ===============================
   sinks (uA)                    18.658 / 18.714                  23.870 / 23.915
   sources (uA)                  18.679 / 18.746                  23.975 / 24.034
   P feed margin (V)             0.0722 / 0.0740                  0.0842 / 0.0857
   N feed margin (V)             0.0842 / 0.1194                  0.1477 / 0.1502
   gm ratio                      1.0099 / 1.0126                  1.0063 / 1.0080
   core loop gain                0.621 / 0.627                    0.590 / 0.590
   phase margin, N and P         77.8, 81.3 / 77.6, 81.2 deg      79.5, 82.6 / 79.4, 82.6 deg
   sense voltage, sink, source   0.387, 0.387 / 0.389, 0.389 V    0.720, 0.725 / 0.722, 0.727 V
   self-test words               255, 240, 240, 15, 15, 221       255, 240, 240, 15, 15, 221
   pass bits, cycles             8, 107                           8, 107
   ============================  ===============================  ===============================

   The RREF resistor is on the board, so the kit's resistor and capacitor corners move only
   the sense resistors, the MIMs and the pad. The currents and feed margins equal those of
   the ss and ff corners of CI. The sense voltage follows the sense resistor from 0.39 V to
   0.73 V, and the window, set at 0.85 and 1.15 times the voltage read at the test pad,
   follows it, so the self-test passes at both ends. The P feed's margin of 0.072 V at
   ss, 0 C is below the 0.1 V that the plan budgets for each feed, with or without the
   crossing. No row of the specification covers it, and every output current still meets
   its rows there.

   The first run of the crossings was made while the selftest bench was being changed and
   gave 0 pass bits at ss_passives_low, and the stability bench gave no figure at any
   crossing while the bottom-plate estimate of decap_p floated (see Drawn steering tree).
   Both were mended before the run above. Since bias_core is drawn, the main bench no
   longer prints the feed margins, so ``make crossings`` reads the currents alone and the
   margins come from the feed deck on the schematic view.


Sequencer (megmira_seq)
-----------------------

Logic bench
   The logic bench (``bash tb/run.sh``, the command bench ``logic``) runs megmira_seq in
   Icarus around the real-number model megmira_model. Four copies of the sequencer and the
   model share one 10 MHz clock: every output at its nominal gain, outputs 2 and 5 at 0.7
   and 1.3 times the core current, outputs 1 and 6 at 1.3 and 0.7, and outputs 1 and 5
   (sink 1 and source 1) at 0.7 and 1.3. Each copy's tester reads the sense voltage of
   outputs 0 and 4 at TEST_PAD in manual mode (TEST_ROUTE = 0) and sets each window at 0.85
   and 1.15 times it, as the selftest bench does. The tester reads a word as a tester on the
   floor would: it waits for BIST_DONE, then takes BIST_SO on eight falling clock edges,
   output 0 first, and reads the word a second time to see it held. Cycles are counted from
   reset release to BIST_DONE. Make before break is judged at every falling clock edge from
   the first reset on.

   ===============================================  ==========================================
   Check                                            Passes when
   ===============================================  ==========================================
   manual route to TEST_PAD                         each output in turn has its pad gate alone
                                                    closed, 18 to 22 uA at the pad and no lane
                                                    current
   manual route to the sense node                   each output in turn has its sense gate and
                                                    its polarity's pad gate closed, and the pad
                                                    reads a sense voltage of 0.4 to 0.6 V
   select bit late across a clock edge              TEST_SEL between 3 and 4, one bit 1 ns
                                                    after the edge, both routes and both
                                                    ways: no gate of a third output moves
   request debounce from normal mode                from TEST_EN low, settled, TEST_EN and
                                                    TEST_SEL[2] rise 1 ns before an edge and
                                                    TEST_SEL[1:0] fall from 3 to 0 1 ns after
                                                    it (TEST_ROUTE 1): for 20 cycles no gate of
                                                    any output but output 4 changes, at any
                                                    time, and output 4 is then alone on
                                                    TEST_PAD
   all-pass word, and its cycles                    word 255 after exactly 107 cycles
   EN low                                           word 0 with EN low through the self-test
   no self-test without BIST_EN                     200 cycles after reset: BIST_DONE and
                                                    BIST_SO low, every lane gate closed, no
                                                    pad or sense gate
   failing word, and its cycles                     word 219 (bits 2 and 5 clear) after
                                                    exactly 107 cycles
   self-test over TEST_EN                           with TEST_EN high, TEST_SEL 3 and
                                                    TEST_ROUTE 1 from before reset, word 189
                                                    (sink 1 above and source 6 below their
                                                    windows)
   self-test gates over TEST_EN                     every sense gate closed once, no pad gate
                                                    and no sense-to-pad gate during the test
   manual request after BIST_DONE                   output 3 alone on TEST_PAD 10 cycles later
   word order on BIST_SO                            sink 1 below and source 1 above their
                                                    windows: each of the eight bits read after
                                                    BIST_DONE equals its own output's result,
                                                    output 0 first (word 221, which reads 187
                                                    backwards)
   held word                                        in all five self-tests BIST_DONE stays
                                                    high and BIST_SO repeats the word read
                                                    ahead of BIST_DONE
   BIST_SO before the shift                         low on every cycle of the self-test before
                                                    the word is shifted
   no output with every gate open                   no sample, in all four copies
   no gate opens on the edge that closes another    every gate of an output that turns off
                                                    has another gate of that output on at the
                                                    falling edges before and after
   no two outputs on one shared node                no sample with two outputs on TEST_PAD or
                                                    on one polarity's sense node, or both
                                                    sense nodes on the pad
   sense order                                      in manual mode a sense gate closes only
                                                    after its polarity's pad-to-sense gate has
                                                    been closed three cycles and its sense node
                                                    free of outputs three cycles, and the
                                                    pad-to-sense gate opens no sooner than
                                                    three cycles after the last sense gate
   hold of both paths                               every gate that opens outside reset and
                                                    the self-test has had another gate of its
                                                    output closed with it for at least 4 clock
                                                    cycles, over at least 100 openings, and no
                                                    gate is unknown there
   ===============================================  ==========================================

   Between the two walks through the outputs, the requests change every one to three
   cycles for 200 steps from a fixed-seed shift register, TEST_EN included. The debounce
   case follows them, and the first self-test's reset lands while output 4 is still on
   TEST_PAD. The synchronised request of that case reads TEST_EN high with output 7 on
   the pad for one cycle (a probe of the nominal copy gave 11111 for TEST_EN, TEST_ROUTE
   and TEST_SEL between 01011 and 11100), so the case holds the two-sample debounce, which
   the late-bit case cannot: that case starts from a settled selection, where the busy
   logic already keeps a third output off the shared nodes.

   The hold of both paths is measured by a meter (tb/overlap.sv) on the lane, pad and sense
   gates of all 32 outputs. Each time a gate opens, the meter takes the time from the later
   closing of that gate and of another gate of the same output that is still closed; with
   no such gate the time is 0, and a gate that is unknown sets the figure to 0. Openings in
   reset or during a self-test are left out, because the self-test holds both paths for one
   cycle by design and the present asynchronous reset moves every gate at once. The
   shortest time, in whole periods of the clock that the meter times itself, is printed as
   ``overlap_cycles``; a run with no opening prints no figure, and the bench fails. The
   meter runs on known gate waves in tests/cases/logic.

   ========================  ====================================================  ========
   Case                      Gate wave                                             Expected
   ========================  ====================================================  ========
   overlap_four              pad and sense changes held 4, 5, 7 and 4 cycles       4
   overlap_shortest_first    output 0 held 3 cycles, then output 1 held 6          3
   overlap_shortest_last     output 0 held 6 cycles, then output 1 held 3          3
   overlap_slow_clock        a 200 ns clock, held 1200 ns                          6
   overlap_withdrawn         pad closed 2 cycles while the lane stays closed       2
   overlap_break_first       lane opened one cycle before the pad closes           0
   overlap_same_edge         lane opened on the edge that closes the pad           0
   overlap_excluded          1-cycle holds while excluded, 5 cycles outside        5
   overlap_unknown_gate      a sense gate unknown for two cycles                   0
   overlap_no_change         no gate opens                                         error
   ========================  ====================================================  ========

   Each check adds one to ``checks`` and, when it fails or its condition is unknown, one to
   ``failures``. The figures are printed only after the last check, with a failure added
   when fewer than the 21 planned checks were made, so a bench that stops early (its
   watchdog stops it at 20 ms of simulated time) prints no figure and the command exits
   non-zero. The counters run on small benches with a known count in tests/cases/logic. The
   bench also prints the manual-mode latency: a new TEST_SEL reaches the pad gate of the new
   output on the 10th rising clock edge, and the lane gate of the output that leaves closes
   on the 5th.

   ``signoff sim signoff/megmira.toml logic --corner tt`` on this release's sequencer gives
   21 checks, 0 failures, ``overlap_cycles`` = 4 (400.0 ns, the shortest of 119 openings)
   and 0 unknown outputs in the reset test.

Sequencer mutants
   Each mutant is a scratch copy of rtl/megmira_seq.sv with one slip, run through the same
   logic bench outside CI. A mutant is caught when the bench ends with a failure.

   ======================================================  ===================================
   Mutant                                                  Result
   ======================================================  ===================================
   a slot of 13 cycles (115 in all)                        caught, 2 failures
   sink window judged by its high comparator alone         caught
   BIST_DONE a one-cycle pulse                             caught
   lane gate opening on the self-test's sense-gate edge    caught
   lane gate opening on the manual pad-gate edge           caught
   requests taken without the two-sample debounce          caught
   word cleared after BIST_DONE                            caught, 3 failures
   BIST_SO not gated by the shift                          not caught
   word shifted out output 7 first                         caught, 1 failure (word order on
                                                           BIST_SO)
   both paths held 2 cycles                                caught, 1 failure (hold of both
                                                           paths), ``overlap_cycles`` = 2
   hold counter restarted only by the lane gate            caught, 1 failure (hold of both
                                                           paths), ``overlap_cycles`` = 1
   request debounce bypassed                               caught, 1 failure (request debounce
                                                           from normal mode)
   debounce loading the unconfirmed stage                  caught, 1 failure (request debounce
                                                           from normal mode)
   ======================================================  ===================================

   The BIST_SO mutant is equivalent on every pin. With the word held after BIST_DONE,
   BIST_SO carries the pass register, and that register is 0 until a slot ends, which is
   the only time it could leave the shift. No bench can tell the two apart, so it stays
   uncaught.

   The last five slips are, in order: BIST_SO taking ``pass[3'd7 - index_next]``;
   ``OVERLAP = 2``; the hold counter cleared when the lane gate changes and by no other
   gate; ``request <= request_sync[1]`` on every cycle; and ``request <= request_sync[0]``
   when the two confirmed samples agree. Each fails exactly the one check named. The hold
   of 2 cycles shortens every change. The counter cleared by the lane gate alone shortens
   every change that closes a pad or sense gate while the lane gate stays closed (an output
   going onto the pad or its sense node) to 1 cycle, because the counter has long reached
   its end by then. Both debounce mutants close PADG7 for 400 ns (4 cycles) on the way from
   normal mode to output 4. The bypass takes output 7 for one cycle. The other takes it for
   three, because it loads the first synchroniser stage while the two confirmed samples
   still agree on the old request. The bench of the previous release, with 18 checks, gave
   0 failures on each of these five.

   With the planted fault logic_counter (the output counter stops at 6), the bench gives 8
   failures: the all-pass, failing, override and order words, both cycle counts, the
   override's sensed outputs and the held word. CI's faults check runs it on this bench in
   every run.

Reset test
   The reset test (``megmira_reset_tb``, run by the same command) starts with RST_N and
   every input unknown, floating or toggling and the clock stopped, so that every register
   is still unknown when reset arrives. Reset is then asserted with the clock still
   stopped, so that only the asynchronous reset can make a register known, and the
   outputs are judged 30 times in reset while the inputs keep moving through 0, 1, x and
   z. Reset is released in the low half of a cycle with known inputs, the clock starts,
   and the inputs change every cycle for 150 cycles. The four passes alternate between
   BIST_EN high and low. A fifth reset lands 50 cycles into a self-test, with the clock
   running, and the part then runs 150 cycles more. Each of the 28 output bits that is
   unknown at any judgement, in reset or at a falling clock edge after a release, counts
   once in ``unknown_outputs``.

   The run gives 0. Scratch copies of the RTL, each with one register's reset value left
   out, gave 1 for BIST_SO, 8 for the lane gates and 18 for the request registers.

Unknown reset filled by the simulator
   Reset test, first version: a copy of the RTL without the reset value of BIST_SO still
   gave 0 unknown outputs. The clock ran while RST_N was unknown, and Icarus takes the
   else branch of ``if (!rst_n)`` for an unknown condition, which filled every register
   before reset came. The clock now stays stopped until reset is asserted.

Overlap meter, first version
   The meter's own cases failed on its first version in two ways. Every case counted
   unknown gates, because Icarus 13 returns 1 from ``$isunknown`` of a concatenation of
   bits indexed by a loop variable even when the bits are known (seen for index 0 of two
   outputs, with the bits 1 and 0); the gates are now copied into a variable first. The
   cases overlap_break_first and overlap_same_edge then gave 4 and 5 cycles in place of 0,
   because a gate whose first value was set before the meter's process began to wait was
   never seen closed, so its later opening went unmeasured. The meter now also reads every
   gate once at the end of time zero.

Select read as a third output
   Review of the sequencer: the three TEST_SEL bits were synchronised one by one, so a
   change from 3 to 4 with one bit late across a clock edge read as 7 for one cycle and
   pulled ISRC3 onto the source sense node for 100 ns. TEST_EN, TEST_ROUTE and TEST_SEL now
   pass together through two flops, and a new request is taken only when the synchronised
   value reads the same on two successive cycles. The late-bit case of the logic bench
   holds it, and the manual-mode latency grew by one cycle.

Word gone before the tester reads it
   Review of the sequencer: the self-test word was on BIST_SO only for the eight cycles
   ahead of BIST_DONE, so a tester that waited for BIST_DONE and then shifted read
   00000000. The sequencer now keeps BIST_DONE high and repeats the word on BIST_SO,
   output 0 first, until reset. The word starts again with output 0 on the cycle that
   BIST_DONE rises, so a tester that sees BIST_DONE high takes output 0 at the next
   falling clock edge and outputs 1 to 7 on the seven after it. The selftest bench reads
   the word after BIST_DONE in the same way, and its cycle count now runs to the last bit
   of that read (114 cycles, BIST_DONE after 107).

Flow
   The flow bench (``bash flow/run.sh``, the command bench ``flow``) runs the stock OpenROAD
   flow scripts under ``$FLOW_HOME`` on megmira_seq into build/flow/ and reads its reports
   with flow/reports.py. That reader takes the violation count of the last iteration of
   detailed routing, which must have completed, and the worst setup and hold slack of each
   corner from a report that the flow's last step writes (flow/corners.tcl). It fails on
   a missing or truncated report, a section without paths or a path of the wrong corner.
   Its cases are in tests/cases/flow.

   ========================  ===================================================================
   Setting                   Value
   ========================  ===================================================================
   Platform                  sky130hd, synthesis by Yosys with read_slang
   Corners                   slow: sky130_fd_sc_hd__ss_100C_1v60, fast:
                             sky130_fd_sc_hd__ff_n40C_1v95, both beyond the macro's range
   Clock                     clk, 100 ns, uncertainty 0.1 ns
   Port budgets              20 ns late, 0 ns early, in and out, from the mean clock arrival
                             at the registers; inputs driven by sky130_fd_sc_hd__buf_2,
                             outputs loaded with 20 fF
   Derate                    5 % early and late, on cells and nets
   Floorplan                 CORE_UTILIZATION 40 %, CORE_MARGIN 4 um, PLACE_DENSITY 0.6
   Timing repair             after clock tree synthesis, with the SDC read again once the
                             tree is built; HOLD_SLACK_MARGIN 0.1 ns
   ========================  ===================================================================

   The figures come from the flow bench of CI on commit b65e62a (110 s), read from its
   reports in build/flow/, on the routed layout timed with the parasitics that OpenRCX
   extracts in the flow's last step (one set of rules for both corners).

   ===============================  ==============================================
   Figure                           Routed layout
   ===============================  ==============================================
   die                              105.3 um by 105.3 um
   cell area                        4782 um2 (52 % of the core)
   cells, without fill and taps     405: 80 flip-flops, 239 gates, 19 inverters
                                    (7 of them in the clock tree), 58 timing
                                    repair buffers, 9 clock buffers
   route violations                 0
   setup slack, slow and fast       78.001 ns and 79.293 ns
   hold slack, slow and fast        0.554 ns and 0.107 ns
   ===============================  ==============================================

   The sequencer has 80 flip-flops, against 70 before the request debounce and the held
   word. The timing paths were not read one by one in this run.

Detailed routing stuck at the die edge
   Flow bench, first run with the default core margin of 1 um: two metal 2 spacing
   violations between VDD and the senseg[4] pin at the die edge took detailed routing
   to its 19th iteration (2.6 of 3.8 minutes). A core margin of 4 um clears routing in
   4 iterations, and the flow takes 2.0 minutes.
