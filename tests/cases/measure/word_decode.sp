word measure: two self-test runs with known words, each decoded from its own start time
* expect: bits = 45 178 -1
* expect: cycles = 114 19 999

* run 1: reset released at 1.5005 us, done at 12.1505 us, word 45 after done (output 0 first:
* 1 0 1 1 0 1 0 0) and 178 in the eight cycles ahead of it (0 1 0 0 1 1 0 1)
* run 2: from 20 us, released at 20.5005 us, done at 21.6505 us, word 178 after done and 77
* ahead of it (1 0 1 1 0 0 1 0)
* run 3: from 30 us, done rises before reset is released
vrst rst_n 0 pwl(0 0 1.5u 0 1.501u 1.8 19u 1.8 19.001u 0 20.5u 0 20.501u 1.8
+ 29u 1.8 29.001u 0 31.5u 0 31.501u 1.8)
vdone bist_done 0 pwl(0 0 12.15u 0 12.151u 1.8 19u 1.8 19.001u 0 21.65u 0 21.651u 1.8
+ 29u 1.8 29.001u 0 30.5u 0 30.501u 1.8)
vso bist_so 0 pwl(0 0 11.45u 0 11.451u 1.8 11.55u 1.8 11.551u 0 11.75u 0 11.751u 1.8
+ 11.95u 1.8 11.951u 0 12.05u 0 12.051u 1.8 12.25u 1.8 12.251u 0 12.35u 0 12.351u 1.8
+ 12.55u 1.8 12.551u 0 12.65u 0 12.651u 1.8 12.75u 1.8 12.751u 0
+ 20.85u 0 20.851u 1.8 20.95u 1.8 20.951u 0 21.05u 0 21.051u 1.8 21.25u 1.8 21.251u 0
+ 21.45u 0 21.451u 1.8 21.55u 1.8 21.551u 0 21.75u 0 21.751u 1.8 21.85u 1.8 21.851u 0
+ 22.05u 0 22.051u 1.8 22.25u 1.8 22.251u 0 22.35u 0 22.351u 1.8 22.45u 1.8 22.451u 0)

.control
set num_threads=1
tran 1n 35u
let half = 0.9
let period = 100n
let tstart = 1u
source benches/measure/word.ngs
echo "bits = $&bits"
echo "cycles = $&cycles"
let tstart = 20u
source benches/measure/word.ngs
echo "bits = $&bits"
echo "cycles = $&cycles"
let tstart = 30u
source benches/measure/word.ngs
echo "bits = $&bits"
echo "cycles = $&cycles"
.endc
.end
