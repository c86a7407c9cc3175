megmira supply: output current change from 1.62 v to 1.98 v

.include normal.inc
.include normal_inputs.inc

* slow ramp between the two ends of the supply range
vsup vsup 0 pwl(0 0 2u 1.62 15u 1.62 35u 1.98 45u 1.98)

.control
set num_threads=1
save v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)
tran 5n 45u

let is0 = (v(xls0.l) - v(isnk0)) * 1e3
let is1 = (v(xls1.l) - v(isnk1)) * 1e3
let is2 = (v(xls2.l) - v(isnk2)) * 1e3
let is3 = (v(xls3.l) - v(isnk3)) * 1e3
let ir0 = (v(isrc0) - v(xlr0.l)) * 1e3
let ir1 = (v(isrc1) - v(xlr1.l)) * 1e3
let ir2 = (v(isrc2) - v(xlr2.l)) * 1e3
let ir3 = (v(isrc3) - v(xlr3.l)) * 1e3

* low end then high end
foreach out is0 is1 is2 is3 ir0 ir1 ir2 ir3
  meas tran lo avg $out from=14u to=15u
  meas tran hi avg $out from=44u to=45u
  let change = abs(hi - lo) / lo * 100
  echo "change_pct = $&change"
end
.endc
.end
