control_filter: each resistor of the drawn block against the same resistor of its schematic

.include build/xschem/control_filter_reference.spice

* 1 v across every bar, each fed through its own ammeter
vone one 0 1
vd_lane0 one d_lane0 0
vd_lane1 one d_lane1 0
vd_lane2 one d_lane2 0
vd_lane3 one d_lane3 0
vd_lane4 one d_lane4 0
vd_lane5 one d_lane5 0
vd_lane6 one d_lane6 0
vd_lane7 one d_lane7 0
vd_padg0 one d_padg0 0
vd_padg1 one d_padg1 0
vd_padg2 one d_padg2 0
vd_padg3 one d_padg3 0
vd_padg4 one d_padg4 0
vd_padg5 one d_padg5 0
vd_padg6 one d_padg6 0
vd_padg7 one d_padg7 0
vd_senseg0 one d_senseg0 0
vd_senseg1 one d_senseg1 0
vd_senseg2 one d_senseg2 0
vd_senseg3 one d_senseg3 0
vd_senseg4 one d_senseg4 0
vd_senseg5 one d_senseg5 0
vd_senseg6 one d_senseg6 0
vd_senseg7 one d_senseg7 0
vd_snspad_snk one d_snspad_snk 0
vd_snspad_src one d_snspad_src 0
vr_lane0 one r_lane0 0
vr_lane1 one r_lane1 0
vr_lane2 one r_lane2 0
vr_lane3 one r_lane3 0
vr_lane4 one r_lane4 0
vr_lane5 one r_lane5 0
vr_lane6 one r_lane6 0
vr_lane7 one r_lane7 0
vr_padg0 one r_padg0 0
vr_padg1 one r_padg1 0
vr_padg2 one r_padg2 0
vr_padg3 one r_padg3 0
vr_padg4 one r_padg4 0
vr_padg5 one r_padg5 0
vr_padg6 one r_padg6 0
vr_padg7 one r_padg7 0
vr_senseg0 one r_senseg0 0
vr_senseg1 one r_senseg1 0
vr_senseg2 one r_senseg2 0
vr_senseg3 one r_senseg3 0
vr_senseg4 one r_senseg4 0
vr_senseg5 one r_senseg5 0
vr_senseg6 one r_senseg6 0
vr_senseg7 one r_senseg7 0
vr_snspad_snk one r_snspad_snk 0
vr_snspad_src one r_snspad_src 0
xdut 0 d_lane0 d_lane1 d_lane2 d_lane3 d_lane4 d_lane5 d_lane6 d_lane7 d_padg0 d_padg1 d_padg2 d_padg3 d_padg4 d_padg5 d_padg6 d_padg7 d_senseg0 d_senseg1 d_senseg2 d_senseg3 d_senseg4 d_senseg5 d_senseg6 d_senseg7 d_snspad_snk d_snspad_src 
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 control_filter
xref 0 r_lane0 r_lane1 r_lane2 r_lane3 r_lane4 r_lane5 r_lane6 r_lane7 r_padg0 r_padg1 r_padg2 r_padg3 r_padg4 r_padg5 r_padg6 r_padg7 r_senseg0 r_senseg1 r_senseg2 r_senseg3 r_senseg4 r_senseg5 r_senseg6 r_senseg7 r_snspad_snk r_snspad_src 
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 control_filter_reference

.control
set num_threads=1
op
let ratio = i(vr_lane0) / i(vd_lane0)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_lane1) / i(vd_lane1)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_lane2) / i(vd_lane2)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_lane3) / i(vd_lane3)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_lane4) / i(vd_lane4)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_lane5) / i(vd_lane5)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_lane6) / i(vd_lane6)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_lane7) / i(vd_lane7)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_padg0) / i(vd_padg0)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_padg1) / i(vd_padg1)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_padg2) / i(vd_padg2)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_padg3) / i(vd_padg3)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_padg4) / i(vd_padg4)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_padg5) / i(vd_padg5)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_padg6) / i(vd_padg6)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_padg7) / i(vd_padg7)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_senseg0) / i(vd_senseg0)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_senseg1) / i(vd_senseg1)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_senseg2) / i(vd_senseg2)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_senseg3) / i(vd_senseg3)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_senseg4) / i(vd_senseg4)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_senseg5) / i(vd_senseg5)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_senseg6) / i(vd_senseg6)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_senseg7) / i(vd_senseg7)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_snspad_snk) / i(vd_snspad_snk)
echo "resistor_ratio = $&ratio"
let ratio = i(vr_snspad_src) / i(vd_snspad_src)
echo "resistor_ratio = $&ratio"
let kohm = 1 / i(vd_lane0) / 1k
echo "lane0_kohm = $&kohm"
.endc
.end
