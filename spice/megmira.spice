* megmira top level

.include megmira_logic.spice

.subckt megmira_analog VDD VSS RREF EN
+ ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 TEST_PAD
+ VTH_SRC_LO VTH_SRC_HI VTH_SNK_LO VTH_SNK_HI
+ LANE0 LANE1 LANE2 LANE3 LANE4 LANE5 LANE6 LANE7
+ PADG0 PADG1 PADG2 PADG3 PADG4 PADG5 PADG6 PADG7
+ SENSEG0 SENSEG1 SENSEG2 SENSEG3 SENSEG4 SENSEG5 SENSEG6 SENSEG7
+ SNSPAD_SNK SNSPAD_SRC CMP_SRC_LO CMP_SRC_HI CMP_SNK_LO CMP_SNK_HI REF_OK

* reference and feeds
xcore VDD VSS EN RREF NA PA ENB PG PG bias_core
xcheck VDD VSS EN PG REF_OK ref_check

* steering tree
xmn VDD VSS ENB NA NB NB SNK0 SNK1 SNK2 SNK3 TAILN0 TAILN1 mirror_n
xmp VDD VSS EN PA PB PB SRC0 SRC1 SRC2 SRC3 TAILP0 TAILP1 mirror_p
xdn VSS NA NB decap_n
xdp VDD VSS PA PB decap_p

* test path, its controls through a resistor each, so that the sequencer's edges draw
* their charge from VDD over about a nanosecond
xfilter VSS LANE0 LANE1 LANE2 LANE3 LANE4 LANE5 LANE6 LANE7
+ PADG0 PADG1 PADG2 PADG3 PADG4 PADG5 PADG6 PADG7
+ SENSEG0 SENSEG1 SENSEG2 SENSEG3 SENSEG4 SENSEG5 SENSEG6 SENSEG7 SNSPAD_SNK SNSPAD_SRC
+ lane0_slow lane1_slow lane2_slow lane3_slow lane4_slow lane5_slow lane6_slow lane7_slow
+ padg0_slow padg1_slow padg2_slow padg3_slow padg4_slow padg5_slow padg6_slow padg7_slow
+ senseg0_slow senseg1_slow senseg2_slow senseg3_slow senseg4_slow senseg5_slow senseg6_slow senseg7_slow
+ snspad_snk_slow snspad_src_slow control_filter
xmux VDD VSS SNK0 SNK1 SNK2 SNK3 SRC0 SRC1 SRC2 SRC3
+ ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3
+ SENSE_SNK SENSE_SRC TEST_PAD
+ lane0_slow lane1_slow lane2_slow lane3_slow lane4_slow lane5_slow lane6_slow lane7_slow
+ padg0_slow padg1_slow padg2_slow padg3_slow padg4_slow padg5_slow padg6_slow padg7_slow
+ senseg0_slow senseg1_slow senseg2_slow senseg3_slow senseg4_slow senseg5_slow senseg6_slow senseg7_slow
+ snspad_snk_slow snspad_src_slow test_mux
xsense VDD VSS SENSE_SNK SENSE_SRC sense_res

* route estimates between blocks, until the macro is placed
cw0 SNK0 VSS 10f
cw1 SNK1 VSS 10f
cw2 SNK2 VSS 10f
cw3 SNK3 VSS 10f
cw4 SRC0 VSS 10f
cw5 SRC1 VSS 10f
cw6 SRC2 VSS 10f
cw7 SRC3 VSS 10f
cwsnk SENSE_SNK VSS 20f
cwsrc SENSE_SRC VSS 20f
cwpad TEST_PAD VSS 30f

* windows
xcsrclo VDD VSS SENSE_SRC VTH_SRC_LO TAILP0 CMP_SRC_LO comparator_p
xcsrchi VDD VSS SENSE_SRC VTH_SRC_HI TAILP1 CMP_SRC_HI comparator_p
xcsnklo VDD VSS SENSE_SNK VTH_SNK_LO TAILN0 CMP_SNK_LO comparator_n
xcsnkhi VDD VSS SENSE_SNK VTH_SNK_HI TAILN1 CMP_SNK_HI comparator_n
.ends megmira_analog

.subckt megmira VDD VSS RREF ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 TEST_PAD
+ VTH_SRC_LO VTH_SRC_HI VTH_SNK_LO VTH_SNK_HI EN CLK RST_N BIST_EN
+ TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 TEST_ROUTE BIST_DONE BIST_SO REF_OK

xana VDD VSS RREF EN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 TEST_PAD
+ VTH_SRC_LO VTH_SRC_HI VTH_SNK_LO VTH_SNK_HI
+ LANE0 LANE1 LANE2 LANE3 LANE4 LANE5 LANE6 LANE7
+ PADG0 PADG1 PADG2 PADG3 PADG4 PADG5 PADG6 PADG7
+ SENSEG0 SENSEG1 SENSEG2 SENSEG3 SENSEG4 SENSEG5 SENSEG6 SENSEG7
+ SNSPAD_SNK SNSPAD_SRC CMP_SRC_LO CMP_SRC_HI CMP_SNK_LO CMP_SNK_HI REF_OK megmira_analog

xlogic VDD VSS CLK RST_N BIST_EN TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 TEST_ROUTE
+ CMP_SRC_LO CMP_SRC_HI CMP_SNK_LO CMP_SNK_HI
+ LANE0 LANE1 LANE2 LANE3 LANE4 LANE5 LANE6 LANE7
+ PADG0 PADG1 PADG2 PADG3 PADG4 PADG5 PADG6 PADG7
+ SENSEG0 SENSEG1 SENSEG2 SENSEG3 SENSEG4 SENSEG5 SENSEG6 SENSEG7
+ SNSPAD_SNK SNSPAD_SRC BIST_DONE BIST_SO megmira_logic
.ends megmira
