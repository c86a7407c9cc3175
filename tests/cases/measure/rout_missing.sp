rout measure: one source missing, which must stop the measurement
* expect: error

* currents into each pin, 20 ua, stepping at 15 us; sources draw negative current,
* which a rising output voltage makes less negative
* a: +2.5 na, b: +5 na, c: +10 na, d: -2.5 na (negative resistance), e: flat, z: dead
va a 0 pwl(0 20u 15u 20u 15.1u 20.0025u 30u 20.0025u)
vb b 0 pwl(0 20u 15u 20u 15.1u 20.005u 30u 20.005u)
vc c 0 pwl(0 20u 15u 20u 15.1u 20.01u 30u 20.01u)
vd d 0 pwl(0 20u 15u 20u 15.1u 19.9975u 30u 19.9975u)
vra ra 0 pwl(0 -20u 15u -20u 15.1u -19.9975u 30u -19.9975u)
vrb rb 0 pwl(0 -20u 15u -20u 15.1u -19.995u 30u -19.995u)
ve e 0 -20u
vz z 0 0

.control
set num_threads=1
tran 10n 30u
let is0 = v(a)
let is1 = v(b)
let is2 = v(c)
let is3 = v(d)
let ir0 = v(ra)
let ir1 = v(rb)
let ir2 = v(e)
let below_from = 13u
let below_to = 14u
let above_from = 28u
let above_to = 29u
let step = 0.05
source benches/measure/rout.ngs
.endc
.end
