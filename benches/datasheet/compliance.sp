megmira compliance: output voltage at which each output current has fallen by 1 %

.include ../tester.inc
.include ../normal_inputs.inc

vsup vsup 0 pwl(0 0 2u {vdd})

* outputs held 1.1 v from their rails, then moved slowly towards them
vforce_snk force_snk 0 pwl(0 1.1 14u 1.1 74u 0.1)
vforce_src force_src 0 pwl(0 {vdd - 1.1} 14u {vdd - 1.1} 74u {vdd - 0.1})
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
save v(vdd) v(force_snk) v(force_src) i(vs0) i(vs1) i(vs2) i(vs3) i(vr0) i(vr1) i(vr2) i(vr3)
tran 20n 74u

* a failed measure keeps its old value, so each starts from one that reads as no compliance
let last = length(time) - 1
let supply = v(vdd)[last]
foreach pin vs0 vs1 vs2 vs3
  let held = 0
  let crossing = 0
  meas tran held avg i($pin) from=13u to=14u
  let target = 0.99 * held
  meas tran crossing when i($pin)=$&target fall=1 from=14u
  let edge = 1.1
  if crossing > 14u
    let edge = 1.1 - (crossing - 14u) / 60u
  end
  echo "sink_compliance_v = $&edge"
end
foreach pin vr0 vr1 vr2 vr3
  let held = 0
  let crossing = 0
  meas tran held avg i($pin) from=13u to=14u
  let target = 0.99 * held
  meas tran crossing when i($pin)=$&target rise=1 from=14u
  let edge = 1.1
  if crossing > 14u
    let edge = 1.1 - (crossing - 14u) / 60u
  end
  echo "source_compliance_v = $&edge"
end
.endc
.end
