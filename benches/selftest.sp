megmira selftest: sense voltages read at the test pad, then the self-test with good and failing windows

.include normal.inc

vsup vsup 0 pwl(0 0 2u {vdd})

* tester drives, 10 MHz clock
ven en_s vsup 0
vclk clk_s 0 pulse(0 {vdd} 3u 1n 1n 49n 100n)
vbist bist_s 0 pwl(0 0 15.6u 0 15.601u {vdd})
vten ten_s 0 {vdd}
vts0 ts0_s 0 0
vts1 ts1_s 0 0
vts2 ts2_s 0 pwl(0 0 10u 0 10.001u {vdd})
vtr tr_s 0 0

* reset released in the low half of a clock cycle, once for the manual
* readings and once for each self-test run
vrst rst_s 0 pwl(0 0 5.075u 0 5.076u {vdd}
+ 16u {vdd} 16.001u 0 16.575u 0 16.576u {vdd}
+ 30u {vdd} 30.001u 0 30.575u 0 30.576u {vdd}
+ 44u {vdd} 44.001u 0 44.575u 0 44.576u {vdd}
+ 58u {vdd} 58.001u 0 58.575u 0 58.576u {vdd}
+ 72u {vdd} 72.001u 0 72.575u 0 72.576u {vdd}
+ 86u {vdd} 86.001u 0 86.575u 0 86.576u {vdd})

* tester thresholds, set in .control from the readings
vsl vsl_s 0 0.9
vsh vsh_s 0 0.9
vnl vnl_s 0 0.9
vnh vnh_s 0 0.9

* fault currents, which keep 15 uA of output 1 of each polarity away from its sense resistor in the last run
ifsnk vdd xdut.xana.snk1 0
ifsrc xdut.xana.src1 0 0

.control
set num_threads=1
save v(vdd) v(test_pad) v(rst_n) v(bist_so) v(bist_done)

stop when time = 15.5u
stop when time = 29.5u
stop when time = 43.5u
stop when time = 57.5u
stop when time = 71.5u
stop when time = 85.5u
tran 5n 99u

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

* run plan: sink window, source window, fault current
let snk_window = vector(6) * 0
let src_window = vector(6) * 0
let fault = vector(6) * 0
let snk_window[1] = 1
let snk_window[2] = 2
let src_window[3] = 1
let src_window[4] = 2
let fault[5] = 15u
let expected = vector(6) * 0
let expected[0] = 255
let expected[1] = 240
let expected[2] = 240
let expected[3] = 15
let expected[4] = 15
let expected[5] = 221

* sourcing a script stops a paused transient from resuming, so every run is
* simulated first and the words are decoded afterwards
let run = 0
while run < 6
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
  alter ifsnk dc = $&ifault
  alter ifsrc dc = $&ifault
  resume
  let run = run + 1
end

let word = vector(6) * 0
let half = supply / 2
let period = 100n
let run = 0
while run < 6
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
let word_snk_above = word[1]
let word_snk_below = word[2]
let word_src_above = word[3]
let word_src_below = word[4]
let word_fault = word[5]
echo "word_nominal = $&word_nominal"
echo "word_snk_above = $&word_snk_above"
echo "word_snk_below = $&word_snk_below"
echo "word_src_above = $&word_src_above"
echo "word_src_below = $&word_src_below"
echo "word_fault = $&word_fault"

* pass count of the nominal word, zero unless every failing run fails exactly as planned
source benches/measure/pass.ngs
echo "pass_bits = $&ones"
echo "done_cycles = $&cycles_nominal"
.endc
.end
