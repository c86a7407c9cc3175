copy error measure: outputs above, below, equal to and twice the input, then no input
* expect: error_pct = 1 2 0 100 1000 1000 1000 1000

v1 a 0 1

.control
set num_threads=1
tran 1n 10n
let input = 20u
let out0 = 20.2u
let out1 = 19.6u
let out2 = 20u
let out3 = 40u
source benches/measure/copy_error.ngs
let input = 0
source benches/measure/copy_error.ngs
.endc
.end
