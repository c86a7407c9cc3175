megmira ripple: output currents 2 ns after each edge of a 50 mV square wave on vdd

.include normal.inc
.include normal_inputs.inc

* wave kept inside 1.62 v to 1.98 v
.param vlow = {min(max(vdd - 0.025, 1.62), 1.93)}
.param vhigh = {vlow + 0.05}
.param vmean = {vlow + 0.025}
.param twave = 12u

* settle at the mean, then 100 mhz with 100 ps edges
vsup vsup 0 pwl(0 0 2u {vmean} {twave} {vmean} {twave + 0.1n} {vhigh} {twave + 5n} {vhigh}
+ {twave + 5.1n} {vlow} {twave + 10n} {vlow} {twave + 10.1n} {vhigh}) r={twave + 0.1n}

.control
set num_threads=1
save v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)
tran 50p 12.082u 11.8u 0.2n

let is0 = (v(xls0.l) - v(isnk0)) * 1e3
let is1 = (v(xls1.l) - v(isnk1)) * 1e3
let is2 = (v(xls2.l) - v(isnk2)) * 1e3
let is3 = (v(xls3.l) - v(isnk3)) * 1e3
let ir0 = (v(isrc0) - v(xlr0.l)) * 1e3
let ir1 = (v(isrc1) - v(xlr1.l)) * 1e3
let ir2 = (v(isrc2) - v(xlr2.l)) * 1e3
let ir3 = (v(isrc3) - v(xlr3.l)) * 1e3

* quiet value at the mean, then 16 edges sampled 2 ns after mid-edge
let wave_start = 12u
let half_period = 5n
source benches/measure/ripple.ngs
.endc
.end
