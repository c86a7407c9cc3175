feed margin measure: one saturation voltage missing, which must stop the measurement
* expect: error

v1 a 0 1

.control
set num_threads=1
tran 1n 10n
let vdd_end = 1.8
let pf_end = 1.6
let na_end = 1.3
let nf_end = 0.3
let pa_end = 0.5
let vdsat_pf = -0.1
let vdsat_nf = 0.1
let vdsat_nfc = 0.1
source benches/measure/feed_margin.ngs
echo "p_margin = $&p_margin"
echo "n_margin = $&n_margin"
.endc
.end
