pass measure: no expected words, which must stop the measurement
* expect: error

v1 a 0 1

.control
set num_threads=1
tran 1n 10n
let word = vector(6)
let word[0] = 255
source benches/measure/pass.ngs
echo "ones = $&ones"
.endc
.end
