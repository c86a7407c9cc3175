* board, pads, tester and lane loads around megmira

.param r_ref=2.91k
.param c_pad=2p
.param m1_w=40 m1_l=2 m1_nf=2

* off-chip reference resistor behind the rref pad
.subckt rref_board RREF VDD VSS
rref RREF VSS {r_ref}
cpad RREF VSS {c_pad}
* the esd variants carry the series resistance outside the junction, so the
* operating point keeps its current balance (the plain diodes lose microamps here)
xesdn VSS RREF sky130_fd_pr__diode_pw2nd_05v5_esd area=260 perim=66
xesdp RREF VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=260 perim=66
.ends rref_board

* sink lane: diode-connected pmos, vsg near 0.6 v at typical
.subckt lane_snk PIN VDD
rlane PIN L 1k
clane L 0 2p
xload L L VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4
+ ad=3.19 as=4.06 pd=26.2 ps=32.8
.ends lane_snk

* source lane: diode-connected replica of the core's m1
.subckt lane_src PIN VSS
rlane PIN L 1k
clane L VSS 2p
xload L L VSS VSS sky130_fd_pr__nfet_01v8_lvt W={m1_w} L={m1_l} nf={m1_nf}
+ ad={0.29*m1_w/2} as={0.29*m1_w} pd={m1_w+2*0.58} ps={m1_w+4*0.58}
.ends lane_src

* tester or lane-logic drive: source impedance and a kit buffer
.subckt drive SRC PIN VDD VSS
rsrc SRC A 50
xbuf A VSS VSS VDD VDD PIN sky130_fd_sc_hd__buf_2
.ends drive

* tester threshold source with its output resistance
.subckt vth_src SRC PIN
rsrc SRC PIN 1k
cpin PIN 0 2p
.ends vth_src

* digital output on its pad and tester pin
.subckt pin_load PIN
cpad PIN 0 2p
rpin PIN T 50
ctester T 0 5p
.ends pin_load

* digital output of the macro into the chip's pad driver, which draws the pad's charge from
* the chip's own i/o supply, then the pad and the tester pin
.subckt pad_output PIN
vio io 0 {vdd}
xdriver PIN 0 0 io io PAD sky130_fd_sc_hd__buf_2
xpad PAD pin_load
.ends pad_output

* tester pin on test_pad: pad capacitance, then 50 ohm to the tester's own 2 pf, which
* forces level while force is high and is otherwise high impedance; the forced level
* settles with a time constant of 0.2 us. both controls rest low through 1 gohm, so a
* bench that leaves them open gets an idle tester
.subckt pad_tester PIN FORCE LEVEL
cpad PIN 0 2p
rsrc PIN T 50
ctester T 0 2p
rleak T 0 100meg
sforce T DRIVE FORCE 0 tester_relay
rsettle LEVEL SETTLED 20k
csettle SETTLED 0 10p
edrive DRIVE 0 SETTLED 0 1
rforce FORCE 0 1g
rlevel LEVEL 0 1g
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ends pad_tester
