megmira mismatch spread: the eight output currents of one sample

.include ../normal.inc
.include ../normal_inputs.inc

.param mc_mm_switch=1

vsup vsup 0 pwl(0 0 2u {vdd})

.control
set num_threads=1
save v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)
tran 5n 12u

let is0 = (v(xls0.l) - v(isnk0)) * 1e3
let is1 = (v(xls1.l) - v(isnk1)) * 1e3
let is2 = (v(xls2.l) - v(isnk2)) * 1e3
let is3 = (v(xls3.l) - v(isnk3)) * 1e3
let ir0 = (v(isrc0) - v(xlr0.l)) * 1e3
let ir1 = (v(isrc1) - v(xlr1.l)) * 1e3
let ir2 = (v(isrc2) - v(xlr2.l)) * 1e3
let ir3 = (v(isrc3) - v(xlr3.l)) * 1e3

* the mismatch bench's window, sinks first
foreach out is0 is1 is2 is3 ir0 ir1 ir2 ir3
  let current = 0
  meas tran current avg $out from=11u to=12u
  echo "iout_ua = $&current"
end
.endc
.end
