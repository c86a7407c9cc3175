megmira selftest: sense voltages and output currents read at the test pad, then the self-test with good and failing windows

.include normal.inc

vsup vsup 0 pwl(0 0 2u {vdd})

* tester drives, 10 MHz clock
ven en_s vsup 0
vclk clk_s 0 pulse(0 {vdd} 3u 1n 1n 49n 100n)
vbist bist_s 0 pwl(0 0 15.6u 0 15.601u {vdd})

* manual mode: sink 0, then source 0, to their sense nodes for the tester's readings.
* TEST_EN rises again during each self-test, which overrides it until BIST_DONE, so source
* 0 goes to its sense node after BIST_DONE; it falls a microsecond before the next reset,
* and a reset during a selection is left to the walk deck
vten ten_s 0 pwl(0 {vdd} 15u {vdd} 15.001u 0 16.7u 0 16.701u {vdd}
+ 29u {vdd} 29.001u 0 30.7u 0 30.701u {vdd} 43u {vdd} 43.001u 0 44.7u 0 44.701u {vdd}
+ 57u {vdd} 57.001u 0 58.7u 0 58.701u {vdd})
vts0 ts0_s 0 0
vts1 ts1_s 0 0
vts2 ts2_s 0 pwl(0 0 10u 0 10.001u {vdd})
vtr tr_s 0 0

* tester on test_pad, high impedance throughout
vpadforce pad_force 0 0
vpadlevel pad_level 0 0

* reset released in the low half of a clock cycle, once for the manual
* readings and once for each self-test run
vrst rst_s 0 pwl(0 0 5.075u 0 5.076u {vdd}
+ 16u {vdd} 16.001u 0 16.575u 0 16.576u {vdd}
+ 30u {vdd} 30.001u 0 30.575u 0 30.576u {vdd}
+ 44u {vdd} 44.001u 0 44.575u 0 44.576u {vdd}
+ 58u {vdd} 58.001u 0 58.575u 0 58.576u {vdd})

* tester thresholds, set in .control from the readings
vsl vsl_s 0 0.9
vsh vsh_s 0 0.9
vnl vnl_s 0 0.9
vnh vnh_s 0 0.9

* fault currents in the last run, which keep 15 uA of output 1 of each polarity away from its
* sense resistor while that output is on it; level in uA
vfault fault_level 0 0
bfsnk vdd xdut.xana.snk1 i = v(fault_level) * 1u * (v(xdut.senseg1) > {vdd / 2} ? 1 : 0)
bfsrc xdut.xana.src1 0 i = v(fault_level) * 1u * (v(xdut.senseg5) > {vdd / 2} ? 1 : 0)

.control
set num_threads=1
save v(vdd) v(test_pad) v(rst_n) v(bist_so) v(bist_done)
+ v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)
+ v(xdut.lane0) v(xdut.lane1) v(xdut.lane2) v(xdut.lane3) v(xdut.lane4) v(xdut.lane5) v(xdut.lane6) v(xdut.lane7)
+ v(xdut.padg0) v(xdut.padg1) v(xdut.padg2) v(xdut.padg3) v(xdut.padg4) v(xdut.padg5) v(xdut.padg6) v(xdut.padg7)
+ v(xdut.senseg0) v(xdut.senseg1) v(xdut.senseg2) v(xdut.senseg3) v(xdut.senseg4) v(xdut.senseg5) v(xdut.senseg6) v(xdut.senseg7)

stop when time = 15.5u
stop when time = 29.5u
stop when time = 43.5u
stop when time = 57.5u
tran 5n 71u

* manual readings, sink then source
meas tran supply avg v(vdd) from=9u to=10u
meas tran pad_snk avg v(test_pad) from=9u to=10u
meas tran pad_src avg v(test_pad) from=14u to=15u
let vs_snk = supply - pad_snk
let vs_src = pad_src
echo "vs_snk_v = $&vs_snk"
echo "vs_src_v = $&vs_src"

* windows as fractions of each sense voltage: nominal, above, below
let low = vector(3)
let high = vector(3)
let low[0] = 0.85
let high[0] = 1.15
let low[1] = 1.3
let high[1] = 1.6
let low[2] = 0.4
let high[2] = 0.7

* run plan: sink window, source window, fault current; the two window runs each move one
* window above and the other below, so every comparator must trip once
let snk_window = vector(4) * 0
let src_window = vector(4) * 0
let fault = vector(4) * 0
let snk_window[1] = 1
let src_window[1] = 2
let snk_window[2] = 2
let src_window[2] = 1
let fault[3] = 15
let expected = vector(4) * 0
let expected[0] = 255
let expected[1] = 0
let expected[2] = 0
let expected[3] = 221

* sourcing a script stops a paused transient from resuming, so every run is
* simulated first and the words are decoded afterwards
let run = 0
while run < 4
  let n = snk_window[run]
  let s = src_window[run]
  let vnl = supply - high[n] * vs_snk
  let vnh = supply - low[n] * vs_snk
  let vsl = low[s] * vs_src
  let vsh = high[s] * vs_src
  let ifault = fault[run]
  alter vnl dc = $&vnl
  alter vnh dc = $&vnh
  alter vsl dc = $&vsl
  alter vsh dc = $&vsh
  alter vfault dc = $&ifault
  resume
  let run = run + 1
end

let word = vector(4) * 0
let half = supply / 2
let period = 100n
let run = 0
while run < 4
  let tstart = 16.2u + 14u * run
  source benches/measure/word.ngs
  let word[run] = bits
  if run = 0
    let cycles_nominal = cycles
  end
  let run = run + 1
end

* words with output 0 as the least significant bit
let word_nominal = word[0]
let word_snk_above_src_below = word[1]
let word_snk_below_src_above = word[2]
let word_fault = word[3]
echo "word_nominal = $&word_nominal"
echo "word_snk_above_src_below = $&word_snk_above_src_below"
echo "word_snk_below_src_above = $&word_snk_below_src_above"
echo "word_fault = $&word_fault"

* unselected outputs against their quiet values
let k = 0
while k < 4
  let i_snk{$&k} = (v(xls{$&k}.l) - v(isnk{$&k})) / 1k
  let i_src{$&k} = (v(isrc{$&k}) - v(xlr{$&k}.l)) / 1k
  let k = k + 1
end
let k = 0
while k < 8
  let sel{$&k} = (v(xdut.padg{$&k}) gt half) + (v(xdut.senseg{$&k}) gt half) + (v(xdut.lane{$&k}) lt half) gt 0
  let k = k + 1
end
write glitch.raw i_snk0 i_snk1 i_snk2 i_snk3 i_src0 i_src1 i_src2 i_src3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7

* pass count of the nominal word, zero unless every failing run fails exactly as planned
source benches/measure/pass.ngs
echo "pass_bits = $&ones"
echo "done_cycles = $&cycles_nominal"
.endc
.end
