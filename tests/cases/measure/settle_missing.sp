settle measure: one output missing, which must stop the measurement
* expect: error

vq q 0 20

.control
set num_threads=1
tran 10n 35u
let final_from = 30u
let final_to = 35u
let band_from = 10u
let tail_from = 30u
let band_to = 35u
let is0 = v(q)
let is1 = v(q)
let is2 = v(q)
let is3 = v(q)
let ir0 = v(q)
let ir1 = v(q)
let ir2 = v(q)
source benches/measure/settle.ngs
echo "settle_us = $&settle"
.endc
.end
