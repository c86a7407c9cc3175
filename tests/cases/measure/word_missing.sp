word measure: the serial output missing, which must stop the measurement
* expect: error

vrst rst_n 0 pwl(0 0 1.5u 0 1.501u 1.8 19u 1.8 19.001u 0 20.5u 0 20.501u 1.8
+ 29u 1.8 29.001u 0 31.5u 0 31.501u 1.8)
vdone bist_done 0 pwl(0 0 12.15u 0 12.151u 1.8 19u 1.8 19.001u 0 21.65u 0 21.651u 1.8
+ 29u 1.8 29.001u 0 30.5u 0 30.501u 1.8)
.control
set num_threads=1
tran 1n 35u
let half = 0.9
let period = 100n
let tstart = 1u
source benches/measure/word.ngs
echo "bits = $&bits"
echo "cycles = $&cycles"
.endc
.end
