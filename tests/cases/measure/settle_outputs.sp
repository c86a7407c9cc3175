settle measure: outputs that settle late, from above, never, or not at all
* expect: settle_us = 2.8 2.8 4.4 0 1000 1000 1000

* counted from 10 us; final values from 30 us to 35 us
* a: 19 to 20 from 12 us to 13 us, inside 1 % at 12.8 us
* b: the same from 10.5 us to 11.5 us, inside at 11.3 us
* c: 21 down to 20 from 14 us to 14.5 us, inside at 14.4 us
* w: 2 % either side until the end; j: leaves the band at 34.9 us
va a 0 pwl(0 0 10u 0 10.01u 19 12u 19 13u 20 35u 20)
vb b 0 pwl(0 0 10u 0 10.01u 19 10.5u 19 11.5u 20 35u 20)
vc c 0 pwl(0 21 14u 21 14.5u 20 35u 20)
vq q 0 20
vz z 0 0
vw w 0 pulse(19.6 20.4 0 1n 1n 0.5u 1u)
vj j 0 pwl(0 20 34.9u 20 34.91u 21 35u 21)

.control
set num_threads=1
tran 10n 35u
let final_from = 30u
let final_to = 35u
let band_from = 10u
let tail_from = 30u
let band_to = 35u

* late sink against early source, then the other way round
let is0 = v(a)
let is1 = v(q)
let is2 = v(q)
let is3 = v(q)
let ir0 = v(q)
let ir1 = v(q)
let ir2 = v(q)
let ir3 = v(b)
source benches/measure/settle.ngs
echo "settle_us = $&settle"
let is0 = v(b)
let ir3 = v(a)
source benches/measure/settle.ngs
echo "settle_us = $&settle"

* settling from above
let is0 = v(q)
let ir3 = v(q)
let ir1 = v(c)
source benches/measure/settle.ngs
echo "settle_us = $&settle"

* inside the band throughout
let ir1 = v(q)
source benches/measure/settle.ngs
echo "settle_us = $&settle"

* a dead output, one that never settles, one that leaves at the end
let is2 = v(z)
source benches/measure/settle.ngs
echo "settle_us = $&settle"
let is2 = v(q)
let is1 = v(w)
source benches/measure/settle.ngs
echo "settle_us = $&settle"
let is1 = v(q)
let ir0 = v(j)
source benches/measure/settle.ngs
echo "settle_us = $&settle"
.endc
.end
