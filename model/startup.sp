megmira model: start-up of the core and the steering tree after the supply ramp and after EN

.include ../benches/fixture.inc

* gear, as in the startup bench, because trapezoidal steps drift after the enable pulse
.options method=gear

.param ramp=10u
.param t_low={ramp + 20u}
.param t_high={ramp + 25u}
.param t_stop={ramp + 40u}
.csparam ramp_s={ramp}
.csparam vdd_v={vdd}
.csparam t_low_s={t_low}
.csparam t_high_s={t_high}
.csparam t_stop_s={t_stop}

vsup vsup 0 pwl(0 0 {ramp} {vdd})
rsup vsup vdd 1

* enable follows the supply, then drops for 5 us at a steady supply
ven en_s 0 pwl(0 0 {ramp} {vdd} {t_low} {vdd} {t_low + 10n} 0 {t_high} 0 {t_high + 10n} {vdd})
xden en_s en vdd 0 drive

* reference and steering tree, as in the top level
xcore vdd 0 en rref na pa enb pg pg bias_core
xmn vdd 0 enb na nb nb snk0 snk1 snk2 snk3 tailn0 tailn1 mirror_n
xmp vdd 0 en pa pb pb src0 src1 src2 src3 tailp0 tailp1 mirror_p
xdn 0 na nb decap_n
xdp vdd 0 pa pb decap_p
xrref rref vdd 0 rref_board

* lanes straight on the outputs, tails into resistors near a comparator's common source
xls0 snk0 vdd lane_snk
xls1 snk1 vdd lane_snk
xls2 snk2 vdd lane_snk
xls3 snk3 vdd lane_snk
xlr0 src0 0 lane_src
xlr1 src1 0 lane_src
xlr2 src2 0 lane_src
xlr3 src3 0 lane_src
rtn0 vdd tailn0 200k
rtn1 vdd tailn1 200k
rtp0 tailp0 0 100k
rtp1 tailp1 0 100k

.control
set num_threads=1
save v(vdd) v(snk0) v(snk1) v(snk2) v(snk3) v(src0) v(src1) v(src2) v(src3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)
tran 5n $&t_stop_s 0 10n

let is0 = (v(xls0.l) - v(snk0)) * 1e3
let is1 = (v(xls1.l) - v(snk1)) * 1e3
let is2 = (v(xls2.l) - v(snk2)) * 1e3
let is3 = (v(xls3.l) - v(snk3)) * 1e3
let ir0 = (v(src0) - v(xlr0.l)) * 1e3
let ir1 = (v(src1) - v(xlr1.l)) * 1e3
let ir2 = (v(src2) - v(xlr2.l)) * 1e3
let ir3 = (v(src3) - v(xlr3.l)) * 1e3

* from the ramp passing 1.62 v, against the values before the enable pulse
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
echo "supply_settle_us = $&settle"

* from enable rising
let band_from = t_high_s
let tail_from = t_stop_s - 2u
let band_to = t_stop_s
source benches/measure/settle.ngs
echo "enable_settle_us = $&settle"
.endc
.end
