feed margin measure: the worst device of each feed, in both orders and below zero
* expect: p_margin = 0.1 -0.05
* expect: n_margin = 0.1 0.05

v1 a 0 1

.control
set num_threads=1
tran 1n 10n

* p feed: bottom worse; n feed: top worse; pmos vdsat is negative
let vdd_end = 1.8
let pf_end = 1.6
let na_end = 1.3
let nf_end = 0.3
let pa_end = 0.5
let vdsat_pf = -0.1
let vdsat_pfc = -0.12
let vdsat_nf = 0.1
let vdsat_nfc = 0.1
source benches/measure/feed_margin.ngs
echo "p_margin = $&p_margin"
echo "n_margin = $&n_margin"

* the other way round, with the p feed's bottom device in triode
let pf_end = 1.75
let nf_end = 0.15
source benches/measure/feed_margin.ngs
echo "p_margin = $&p_margin"
echo "n_margin = $&n_margin"
.endc
.end
