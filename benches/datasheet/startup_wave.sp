megmira startup waveforms: supply ramp, then an enable pulse at a steady supply

.param ramp=10u
.include ../normal.inc

* gear as in the startup bench, whose trapezoidal runs drifted after the enable pulse
.options method=gear

.param t_low={ramp + 20u}
.param t_high={ramp + 25u}
.param t_stop={ramp + 40u}
.csparam ramp_s={ramp}
.csparam vdd_v={vdd}
.csparam t_low_s={t_low}
.csparam t_high_s={t_high}
.csparam t_stop_s={t_stop}

vsup vsup 0 pwl(0 0 {ramp} {vdd})

ven en_s 0 pwl(0 0 {ramp} {vdd} {t_low} {vdd} {t_low + 10n} 0 {t_high} 0 {t_high + 10n} {vdd})
vclk clk_s 0 0
vrst rst_s 0 0
vbist bist_s 0 0
vten ten_s 0 0
vts0 ts0_s 0 0
vts1 ts1_s 0 0
vts2 ts2_s 0 0
vtr tr_s 0 0
vsl vsl_s 0 0.9
vsh vsh_s 0 0.9
vnl vnl_s 0 0.9
vnh vnh_s 0 0.9

.control
set num_threads=1
save v(vdd) v(en) v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)

let step_max = ramp_s / 20000
if step_max < 5n
  let step_max = 5n
end
tran 5n $&t_stop_s 0 $&step_max

let is0 = (v(xls0.l) - v(isnk0)) * 1e3
let is1 = (v(xls1.l) - v(isnk1)) * 1e3
let is2 = (v(xls2.l) - v(isnk2)) * 1e3
let is3 = (v(xls3.l) - v(isnk3)) * 1e3
let ir0 = (v(isrc0) - v(xlr0.l)) * 1e3
let ir1 = (v(isrc1) - v(xlr1.l)) * 1e3
let ir2 = (v(isrc2) - v(xlr2.l)) * 1e3
let ir3 = (v(isrc3) - v(xlr3.l)) * 1e3
let vdd_pin = v(vdd)
let en_pin = v(en)

* waveforms for the plot, one time column
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt vdd_pin en_pin is0 is1 is2 is3 ir0 ir1 ir2 ir3

* settling as the startup bench counts it
let t_cross = ramp_s * 1.62 / vdd_v
if vdd_v < 1.62
  let t_cross = ramp_s
end
let final_from = t_low_s - 5u
let final_to = t_low_s
let band_from = t_cross
let tail_from = final_from
let band_to = t_low_s
source benches/measure/settle.ngs
echo "settle_us = $&settle"
let band_from = t_high_s
let tail_from = t_stop_s - 2u
let band_to = t_stop_s
source benches/measure/settle.ngs
echo "enable_settle_us = $&settle"
.endc
.end
