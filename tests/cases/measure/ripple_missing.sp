ripple measure: one output missing, which must stop the measurement
* expect: error

* the wave starts at 200 ns, edges every 5 ns; a level held from 1.5 ns to 2.6 ns
* after an edge is what the sample at 2.05 ns must see
* is0: +2 % at edge 3, and a spike before the sample time at edge 9 that must not count
va0 s0 0 pwl(0 20 216.4n 20 216.5n 20.4 217.6n 20.4 217.7n 20
+ 245.1n 20 245.2n 21 246.0n 21 246.1n 20 300n 20)
* is1 and is2: dips of 1 % and 3 %, in both orders
va1 s1 0 pwl(0 20 201.4n 20 201.5n 19.8 202.6n 19.8 202.7n 20
+ 276.4n 20 276.5n 19.4 277.6n 19.4 277.7n 20 300n 20)
va2 s2 0 pwl(0 20 201.4n 20 201.5n 19.4 202.6n 19.4 202.7n 20
+ 276.4n 20 276.5n 19.8 277.6n 19.8 277.7n 20 300n 20)
* is3: a quiet value of 10, +5 % at edge 5
va3 s3 0 pwl(0 10 226.4n 10 226.5n 10.5 227.6n 10.5 227.7n 10 300n 10)
* ir0: 30 before the quiet window, which must not count, +1 % at edge 1
vb0 r0 0 pwl(0 30 99n 30 100n 20 206.4n 20 206.5n 20.2 207.6n 20.2 207.7n 20 300n 20)
* ir1 steady, ir2 dead
vb1 r1 0 20
vb2 r2 0 0
* ir3: +0.5 % at edge 8, and +5 % at a 17th edge that must not count
vb3 r3 0 pwl(0 20 241.4n 20 241.5n 20.1 242.6n 20.1 242.7n 20
+ 281.4n 20 281.5n 21 282.6n 21 282.7n 20 300n 20)

.control
set num_threads=1
tran 0.01n 300n
let is0 = v(s0)
let is1 = v(s1)
let is2 = v(s2)
let is3 = v(s3)
let ir0 = v(r0)
let ir1 = v(r1)
let ir2 = v(r2)
let wave_start = 200n
let half_period = 5n
source benches/measure/ripple.ngs
.endc
.end
