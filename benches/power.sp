megmira power: quiescent supply power in normal mode, delivered currents excluded

.include normal.inc
.include normal_inputs.inc

vsup vsup 0 pwl(0 0 2u {vdd})

.control
set num_threads=1
save i(vsup) v(vdd) v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)
tran 5n 20u

* lane currents, all drawn from vdd
let delivered = (v(xls0.l) - v(isnk0) + v(xls1.l) - v(isnk1) + v(xls2.l) - v(isnk2) + v(xls3.l) - v(isnk3)
+ + v(isrc0) - v(xlr0.l) + v(isrc1) - v(xlr1.l) + v(isrc2) - v(xlr2.l) + v(isrc3) - v(xlr3.l)) / 1k
let quiescent = v(vdd) * (-i(vsup) - delivered) * 1e3
meas tran pq avg quiescent from=18u to=20u
echo "quiescent_mw = $&pq"
.endc
.end
