megmira ripple waveforms: output currents and vdd through the 50 mV square wave

.include ../normal.inc
.include ../normal_inputs.inc

.param vlow = {min(max(vdd - 0.025, 1.62), 1.93)}
.param vhigh = {vlow + 0.05}
.param vmean = {vlow + 0.025}
.param twave = 12u

vsup vsup 0 pwl(0 0 2u {vmean} {twave} {vmean} {twave + 0.1n} {vhigh} {twave + 5n} {vhigh}
+ {twave + 5.1n} {vlow} {twave + 10n} {vlow} {twave + 10.1n} {vhigh}) r={twave + 0.1n}

.control
set num_threads=1
save v(vsup) v(vdd) v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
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
let vsup_source = v(vsup)
let vdd_pin = v(vdd)

set wr_singlescale
set wr_vecnames
wrdata ripple_wave.txt vsup_source vdd_pin is0 is1 is2 is3 ir0 ir1 ir2 ir3

* the ripple bench's figure, from the same run
let wave_start = 12u
let half_period = 5n
source benches/measure/ripple.ngs
.endc
.end
