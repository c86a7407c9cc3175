test_mux: off-leakage of the pad and sense gates, and the capacitance of each sink output node

.include fixture.inc

vsup vsup 0 {vdd}
rsup vsup vdd 1

* normal mode: lane gates on, pad, sense and pad-to-sense gates off
von on_s 0 {vdd}
ron on_s on 100
voff off_s 0 0
roff off_s off 100

xdut vdd 0 snk0 snk1 snk2 snk3 src0 src1 src2 src3
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 sense_snk sense_src test_pad
+ on on on on on on on on off off off off off off off off off off off off off off off off
+ off off test_mux

* lane voltages from a lane load of each polarity carrying 20 ua
xlane_snk snk_lane vdd lane_snk
isnk_lane snk_lane 0 20u
xlane_src src_lane 0 lane_src
isrc_lane vdd src_lane 20u
ehold_snk hold_snk 0 snk_lane 0 1
ehold_src hold_src 0 src_lane 0 1

* outputs and lane pins held at the lane voltage, the measured outputs through ammeters
vsnk0 h_snk0 hold_snk dc 0 ac 0
vsnk1 h_snk1 hold_snk dc 0 ac 0
vsnk2 h_snk2 hold_snk dc 0 ac 0
vsnk3 h_snk3 hold_snk dc 0 ac 0
rsnk0 h_snk0 snk0 10
rsnk1 h_snk1 snk1 10
rsnk2 h_snk2 snk2 10
rsnk3 h_snk3 snk3 10
vsrc0 h_src0 hold_src dc 0
rsrc0 h_src0 src0 10
rsrc1 hold_src src1 10
rsrc2 hold_src src2 10
rsrc3 hold_src src3 10
rlsnk0 hold_snk isnk0 10
rlsnk1 hold_snk isnk1 10
rlsnk2 hold_snk isnk2 10
rlsnk3 hold_snk isnk3 10
rlsrc0 hold_src isrc0 10
rlsrc1 hold_src isrc1 10
rlsrc2 hold_src isrc2 10
rlsrc3 hold_src isrc3 10

* pad and sense nodes on a rail each, set below
vpad pad_s 0 0
rpad pad_s test_pad 50
vsense_snk sense_snk_s 0 0
rsense_snk sense_snk_s sense_snk 10
vsense_src sense_src_s 0 0
rsense_src sense_src_s sense_src 10

.csparam vdd_v = {vdd}

.control
set num_threads=1

* leakage: every pad and sense rail combination, worst kept for each output
let snk_worst = 1e6
let src_worst = 1e6
let first = 1
foreach pad 0 1
  foreach sense 0 1
    let pad_v = $pad * vdd_v
    let sense_v = $sense * vdd_v
    alter vpad = pad_v
    alter vsense_snk = sense_v
    alter vsense_src = sense_v
    op
    let snk_na = abs(i(vsnk0)) * 1e9
    let src_na = abs(i(vsrc0)) * 1e9
    if first
      let snk_worst = snk_na
      let src_worst = src_na
      let first = 0
    end
    if snk_na > snk_worst
      let snk_worst = snk_na
    end
    if src_na > src_worst
      let src_worst = src_na
    end
    destroy all
  end
end
echo "leakage_na = $&snk_worst"
echo "leakage_na = $&src_worst"

* node capacitance at 10 mhz, one sink output driven at a time
alter vpad = 0
alter vsense_snk = 0
alter vsense_src = 0
let freq = 10e6
foreach k 0 1 2 3
  alter @vsnk{$k}[acmag] = 1
  ac lin 1 $&freq $&freq
  let admittance = -i(vsnk{$k}) / v(snk{$k})
  let node_ff = imag(admittance) / (2 * pi * freq) * 1e15
  echo "sink_node_ff = $&node_ff"
  alter @vsnk{$k}[acmag] = 0
  destroy all
end
.endc
.end
