* comparator alone: its tail, the sense node on inp and the tester's threshold on inm

.include fixture.inc

.param span=0.05

vsup sup 0 pwl(0 0 2u {vdd})
rsup sup vdd 1

* mirror_n's tail: a quarter of a bottom unit on the nb diode, which carries its 20 uA feed
.subckt tail_n TAIL VDD VSS
ifeed VDD nb 20u
xdiode nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xtail TAIL nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tail_n

* mirror_p's tail: a quarter of a bottom unit on the pb diode
.subckt tail_p TAIL VDD VSS
ifeed pb VSS 20u
xdiode pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2.5 nf=8
+ ad=29 as=36.25 pd=202.32 ps=252.9
xtail TAIL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=2.5 nf=2
+ ad=7.25 as=14.5 pd=50.58 ps=101.16
.ends tail_p

* sense node as the comparator sees it: the resistor to its rail and the node's capacitance,
* with the output current folded into the source voltage
.subckt sense SRC PIN RAIL
rsense SRC PIN 25k
csense PIN RAIL 300f
.ends sense

* inp ramps slowly across the threshold, up and back, at the low then the high threshold
vth thr 0 pwl(0 {inm_lo} 430u {inm_lo} 431u {inm_hi})
xvth thr inm vth_src
vramp ramp 0 pwl(0 {inm_lo - span} 20u {inm_lo - span} 220u {inm_lo + span} 420u {inm_lo - span}
+ 430u {inm_lo - span} 431u {inm_hi - span} 440u {inm_hi - span} 640u {inm_hi + span} 840u {inm_hi - span})

* sequencer input
cout out 0 5f

.csparam vdd_v = {vdd}
.csparam inm_lo_v = {inm_lo}
.csparam inm_hi_v = {inm_hi}
