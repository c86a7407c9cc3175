pass measure: pass bits of the nominal word, zeroed by any other run off its word
* expect: ones = 8 7 1 1 0 0 0

v1 a 0 1

.control
set num_threads=1
tran 1n 10n
let expected = vector(6)
let expected[0] = 255
let expected[1] = 240
let expected[2] = 240
let expected[3] = 15
let expected[4] = 15
let expected[5] = 221

let word = expected
source benches/measure/pass.ngs
echo "ones = $&ones"

* one output failing, then only the first or the last passing
let word[0] = 254
source benches/measure/pass.ngs
echo "ones = $&ones"
let word[0] = 1
source benches/measure/pass.ngs
echo "ones = $&ones"
let word[0] = 128
source benches/measure/pass.ngs
echo "ones = $&ones"

* a failing run off its word, and no nominal word
let word[0] = 255
let word[3] = 14
source benches/measure/pass.ngs
echo "ones = $&ones"
let word = expected
let word[0] = -1
source benches/measure/pass.ngs
echo "ones = $&ones"

* a list of expected words one run short
let word = expected
let expected = vector(5)
source benches/measure/pass.ngs
echo "ones = $&ones"
.endc
.end
