copy error measure: one output missing, which must stop the measurement
* expect: error

v1 a 0 1

.control
set num_threads=1
tran 1n 10n
let input = 20u
let out0 = 20.2u
let out1 = 19.6u
let out2 = 20u
source benches/measure/copy_error.ngs
.endc
.end
