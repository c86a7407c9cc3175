megmira main: eight output currents into lane loads

.include normal.inc
.include normal_inputs.inc

vsup vsup 0 pwl(0 0 2u {vdd})

.control
set num_threads=1
save v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)
tran 5n 20u

* lane currents in ua, flowing into each output
let is0 = (v(xls0.l) - v(isnk0)) * 1e3
let is1 = (v(xls1.l) - v(isnk1)) * 1e3
let is2 = (v(xls2.l) - v(isnk2)) * 1e3
let is3 = (v(xls3.l) - v(isnk3)) * 1e3
let ir0 = (v(isrc0) - v(xlr0.l)) * 1e3
let ir1 = (v(isrc1) - v(xlr1.l)) * 1e3
let ir2 = (v(isrc2) - v(xlr2.l)) * 1e3
let ir3 = (v(isrc3) - v(xlr3.l)) * 1e3
meas tran snk0 avg is0 from=19u to=20u
meas tran snk1 avg is1 from=19u to=20u
meas tran snk2 avg is2 from=19u to=20u
meas tran snk3 avg is3 from=19u to=20u
meas tran src0 avg ir0 from=19u to=20u
meas tran src1 avg ir1 from=19u to=20u
meas tran src2 avg ir2 from=19u to=20u
meas tran src3 avg ir3 from=19u to=20u
echo "iout_ua = $&snk0"
echo "iout_ua = $&snk1"
echo "iout_ua = $&snk2"
echo "iout_ua = $&snk3"
echo "iout_ua = $&src0"
echo "iout_ua = $&src1"
echo "iout_ua = $&src2"
echo "iout_ua = $&src3"
.endc
.end
