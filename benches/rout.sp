megmira rout: output resistance 1.1 v from each output's rail

.include tester.inc
.include normal_inputs.inc

vsup vsup 0 pwl(0 0 2u {vdd})

* outputs forced 25 mv below the operating point, then 25 mv above
vforce_snk force_snk 0 pwl(0 1.075 14u 1.075 14.1u 1.125)
vforce_src force_src 0 pwl(0 {vdd - 1.125} 14u {vdd - 1.125} 14.1u {vdd - 1.075})
vs0 force_snk fs0 0
vs1 force_snk fs1 0
vs2 force_snk fs2 0
vs3 force_snk fs3 0
vr0 force_src fr0 0
vr1 force_src fr1 0
vr2 force_src fr2 0
vr3 force_src fr3 0
rs0 fs0 isnk0 10
rs1 fs1 isnk1 10
rs2 fs2 isnk2 10
rs3 fs3 isnk3 10
rr0 fr0 isrc0 10
rr1 fr1 isrc1 10
rr2 fr2 isrc2 10
rr3 fr3 isrc3 10

.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vr0) i(vr1) i(vr2) i(vr3)
tran 5n 24u

* current into each output pin
let is0 = i(vs0)
let is1 = i(vs1)
let is2 = i(vs2)
let is3 = i(vs3)
let ir0 = i(vr0)
let ir1 = i(vr1)
let ir2 = i(vr2)
let ir3 = i(vr3)
let below_from = 13u
let below_to = 14u
let above_from = 23u
let above_to = 24u
let step = 0.05
source benches/measure/rout.ngs
.endc
.end
